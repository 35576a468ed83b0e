// fx_ctrl testbench

`timescale 1ns / 10ps

module fx_ctrl_tb;

    localparam int SETTLE_NS = 1;

    logic       EN = 1'b0;
    logic       RANGE;
    logic [3:0] CODE;
    logic [3:0] TW;
    logic [3:0] TN;
    logic       FN;

    int checks = 0;
    int failures = 0;
    int unknowns = 0;
    string test_name;
    string design_name;

    fx_ctrl dut (.EN(EN), .RANGE(RANGE), .CODE(CODE), .TW(TW), .TN(TN), .FN(FN));

    // Reference model: which switches of a bank are closed
    function automatic logic [8:0] expected_switches(logic enable, logic narrow, logic [3:0] code);
        logic [3:0] wide_switch = '0;
        logic [3:0] narrow_switch = '0;
        logic       narrow_fixed = 1'b0;
        if (enable === 1'b1) begin
            for (int k = 0; k < 4; k++) begin
                if (code[k] === 1'b1) begin
                    wide_switch[k] = 1'b1;
                    if (narrow === 1'b1)
                        narrow_switch[k] = 1'b1;
                end
            end
            if (narrow === 1'b1)
                narrow_fixed = 1'b1;
        end
        return {narrow_fixed, narrow_switch, wide_switch};
    endfunction

    // Compare the outputs with the model after they settle
    task automatic check(string step);
        logic [8:0] want;
        logic [8:0] got;
        #SETTLE_NS;
        want = expected_switches(EN, RANGE, CODE);
        got = {FN, TN, TW};
        checks++;
        for (int b = 0; b < 9; b++)
            if (got[b] !== 1'b0 && got[b] !== 1'b1)
                unknowns++;
        if (got !== want) begin
            failures++;
            if (failures <= 10)
                $display("fx_ctrl_tb: %s: EN=%b RANGE=%b CODE=%b gave FN=%b TN=%b TW=%b, expected FN=%b TN=%b TW=%b",
                         step, EN, RANGE, CODE, FN, TN, TW, want[8], want[7:4], want[3:0]);
        end
    endtask

    task automatic apply(logic enable, logic narrow, logic [3:0] code, string step);
        EN = enable;
        RANGE = narrow;
        CODE = code;
        check(step);
    endtask

    // Every input word, then code and range changes while enabled
    task automatic function_test();
        logic [5:0] word;
        logic [4:0] from, to;

        for (int w = 0; w < 64; w++) begin
            word = w[5:0];
            apply(word[5], word[4], word[3:0], "input word");
        end
        $display("fx_ctrl_tb: 64 input words done");

        for (int a = 0; a < 32; a++) begin
            for (int b = 0; b < 32; b++) begin
                from = a[4:0];
                to = b[4:0];
                apply(1'b1, from[4], from[3:0], "step from");
                apply(1'b1, to[4], to[3:0], "step to");
            end
        end
        $display("fx_ctrl_tb: 1024 enabled range and code steps done");

        for (int s = 0; s < 32; s++) begin
            from = s[4:0];
            apply(1'b0, from[4], from[3:0], "enable low");
            apply(1'b1, from[4], from[3:0], "enable rise");
            apply(1'b0, from[4], from[3:0], "enable fall");
        end
        $display("fx_ctrl_tb: 32 enable toggles done");
    endtask

    function automatic logic level(int digit);
        case (digit)
            0: return 1'b0;
            1: return 1'b1;
            2: return 1'bx;
            default: return 1'bz;
        endcase
    endfunction

    // Enable low from time zero, with the other inputs unknown and then changing
    task automatic unknown_test();
        int value;
        logic [4:0] settings;

        check("enable-low start");

        for (int n = 0; n < 1024; n++) begin
            value = n;
            for (int i = 0; i < 5; i++) begin
                settings[i] = level(value % 4);
                value = value / 4;
            end
            RANGE = settings[4];
            CODE = settings[3:0];
            check("enable low, inputs changing");
        end
        $display("fx_ctrl_tb: 1024 input changes with the enable low done");

        apply(1'b1, 1'b1, 4'b1010, "enabled");
        EN = 1'b0;
        RANGE = 1'bx;
        CODE = 4'bxxxx;
        check("enable fall with unknown inputs");
    endtask

    initial begin
        if (!$value$plusargs("test=%s", test_name))
            $fatal(1, "fx_ctrl_tb: no +test= given");
        if (!$value$plusargs("design=%s", design_name))
            design_name = "unnamed";

        // Compare as strings with if, since Icarus mishandles a case on a string
        if (test_name == "function")
            function_test();
        else if (test_name == "unknown")
            unknown_test();
        else
            $fatal(1, "fx_ctrl_tb: unknown test %s", test_name);

        $display("fx_ctrl_tb summary: test=%s design=%s checks=%0d failures=%0d unknowns=%0d",
                 test_name, design_name, checks, failures, unknowns);
        $finish;
    end

endmodule
