// fx_pair testbench

`timescale 1ns / 10ps

module fx_pair_tb;

    localparam int SETTLE_NS = 1;

    logic EN = 1'b0;
    logic DUAL = 1'bx;
    logic EN1;
    logic EN2;
    logic HOLD;

    int checks = 0;
    int failures = 0;
    int unknowns = 0;
    bit watching = 1'b0;
    string test_name;
    string design_name;

    fx_pair dut (.EN(EN), .DUAL(DUAL), .EN1(EN1), .EN2(EN2), .HOLD(HOLD));

    // Reference model: which paths run, and whether path 2's outputs are held
    function automatic logic [2:0] expected_outputs(logic enable, logic dual);
        logic path1_on = 1'b0;
        logic path2_on = 1'b0;
        if (enable === 1'b1) begin
            path1_on = 1'b1;
            if (dual === 1'b1)
                path2_on = 1'b1;
        end
        return {path1_on, path2_on, !path2_on};
    endfunction

    // Compare the outputs with the model after they settle
    task automatic check(string step);
        logic [2:0] want;
        logic [2:0] got;
        #SETTLE_NS;
        want = expected_outputs(EN, DUAL);
        got = {EN1, EN2, HOLD};
        checks++;
        for (int b = 0; b < 3; b++)
            if (got[b] !== 1'b0 && got[b] !== 1'b1)
                unknowns++;
        if (got !== want) begin
            failures++;
            if (failures <= 10)
                $display("fx_pair_tb: %s: EN=%b DUAL=%b gave EN1=%b EN2=%b HOLD=%b, expected EN1=%b EN2=%b HOLD=%b",
                         step, EN, DUAL, EN1, EN2, HOLD, want[2], want[1], want[0]);
        end
    endtask

    // Count any output that moves while the enable is held low
    always @(EN1, EN2, HOLD) begin
        if (watching) begin
            failures++;
            $display("fx_pair_tb: output moved with EN low at %0t: EN1=%b EN2=%b HOLD=%b", $time, EN1, EN2, HOLD);
        end
    end

    task automatic apply(logic enable, logic dual, string step);
        EN = enable;
        DUAL = dual;
        check(step);
    endtask

    // Every input word, then every ordered pair of words as two steps
    task automatic function_test();
        logic [1:0] word;
        logic [1:0] from, to;

        for (int w = 0; w < 4; w++) begin
            word = w[1:0];
            apply(word[1], word[0], "input word");
        end
        $display("fx_pair_tb: 4 input words done");

        for (int a = 0; a < 4; a++) begin
            for (int b = 0; b < 4; b++) begin
                from = a[1:0];
                to = b[1:0];
                apply(from[1], from[0], "step from");
                apply(to[1], to[0], "step to");
            end
        end
        $display("fx_pair_tb: 16 ordered steps done");
    endtask

    function automatic logic level(int digit);
        case (digit)
            0: return 1'b0;
            1: return 1'b1;
            2: return 1'bx;
            default: return 1'bz;
        endcase
    endfunction

    // Enable low from time zero with DUAL unknown, then DUAL changing, with the outputs watched
    task automatic unknown_test();
        check("enable-low start");

        watching = 1'b1;
        for (int n = 0; n < 8; n++) begin
            DUAL = level(n % 4);
            check("enable low, DUAL changing");
        end
        watching = 1'b0;
        $display("fx_pair_tb: 8 DUAL changes with the enable low done");

        apply(1'b1, 1'b1, "dual mode");
        EN = 1'b0;
        DUAL = 1'bx;
        check("enable fall with DUAL unknown");
        apply(1'b1, 1'b0, "single mode");
        EN = 1'b0;
        DUAL = 1'bz;
        check("enable fall with DUAL floating");
    endtask

    initial begin
        if (!$value$plusargs("test=%s", test_name))
            $fatal(1, "fx_pair_tb: no +test= given");
        if (!$value$plusargs("design=%s", design_name))
            design_name = "unnamed";

        // Compare as strings with if, since Icarus mishandles a case on a string
        if (test_name == "function")
            function_test();
        else if (test_name == "unknown")
            unknown_test();
        else
            $fatal(1, "fx_pair_tb: unknown test %s", test_name);

        $display("fx_pair_tb summary: test=%s design=%s checks=%0d failures=%0d unknowns=%0d",
                 test_name, design_name, checks, failures, unknowns);
        $finish;
    end

endmodule
