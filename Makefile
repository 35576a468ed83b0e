# Foulex build

PYTHON ?= python3
export TMPDIR ?= /tmp

.PHONY: all logic variants layout extract tables synthesis test signoff crossed ca-sweep codes yield dual-corners plots logic-bench flow clean

all: logic variants layout extract

logic: build/spice/fx_ctrl.sp build/spice/fx_pair.sp

build/logic/fx_ctrl.json: rtl/fx_ctrl.sv rtl/fx_ctrl.tcl
	mkdir -p build/logic
	yosys -q -c rtl/fx_ctrl.tcl > build/logic/fx_ctrl.log

build/spice/fx_ctrl.sp: build/logic/fx_ctrl.json foulex/gates.py
	$(PYTHON) -m foulex.gates $< $@

build/logic/fx_pair.json: rtl/fx_pair.sv rtl/fx_pair.tcl
	mkdir -p build/logic
	yosys -q -c rtl/fx_pair.tcl > build/logic/fx_pair.log

build/spice/fx_pair.sp: build/logic/fx_pair.json foulex/gates.py
	$(PYTHON) -m foulex.gates $< $@ --top fx_pair

variants: build/spice/fx_slice_nobranch.sp

build/spice/fx_slice_nobranch.sp: spice/fx_slice.sp foulex/variants.py
	$(PYTHON) -m foulex.variants $< $@

layout: build/gds/fx_amp.gds build/gds/fx_capbank1.gds build/gds/fx_bias.gds

# The script also redraws doc/fx_amp_layout.png
build/gds/fx_amp.gds: layout/fx_amp.py layout/drawing.py spice/fx_amp.sp spice/fx_ota.sp spice/fx_cmfb.sp
	$(PYTHON) layout/fx_amp.py

# The script draws all three banks from one floor plan and also redraws doc/fx_capbank_layout.png
build/gds/fx_capbank1.gds: layout/fx_capbank.py layout/drawing.py spice/fx_capbank1.sp spice/fx_capbank2.sp spice/fx_capbank3.sp
	$(PYTHON) layout/fx_capbank.py

# The script also redraws doc/fx_bias_layout.png
build/gds/fx_bias.gds: layout/fx_bias.py layout/drawing.py spice/fx_bias.sp
	$(PYTHON) layout/fx_bias.py

# The filter's benches simulate fx_amp's extraction with its identical parallel fingers merged (foulex/fingers.py)
# The filter's benches simulate the banks with their hold segments joined and their fingers merged (foulex/chains.py)
extract: build/extracted/fx_amp_fingers.spice build/extracted/fx_capbank1_chains.spice build/extracted/fx_capbank2_chains.spice \
	build/extracted/fx_capbank3_chains.spice build/extracted/fx_bias.spice

build/extracted/fx_amp.spice: build/gds/fx_amp.gds spice/fx_amp.sp spice/fx_ota.sp spice/fx_cmfb.sp
	signoff extract signoff/fx_amp.toml fx_amp

build/extracted/fx_bias.spice: build/gds/fx_bias.gds spice/fx_bias.sp
	signoff extract signoff/fx_bias.toml fx_bias

build/extracted/fx_amp_fingers.spice: build/extracted/fx_amp.spice foulex/fingers.py
	$(PYTHON) -m foulex.fingers $< $@

build/extracted/fx_capbank1.spice: build/gds/fx_capbank1.gds spice/fx_capbank1.sp spice/fx_capbank2.sp spice/fx_capbank3.sp
	signoff extract signoff/fx_capbank.toml fx_capbank1 fx_capbank2 fx_capbank3

build/extracted/fx_capbank2.spice build/extracted/fx_capbank3.spice: build/extracted/fx_capbank1.spice

build/extracted/fx_capbank%_chains.spice: build/extracted/fx_capbank%.spice foulex/chains.py foulex/fingers.py
	$(PYTHON) -m foulex.chains $< $@

tables:
	$(PYTHON) -m foulex.tables build/tables

synthesis:
	$(PYTHON) -m foulex.synthesis > doc/synthesis.md

test: all
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/foulex.toml

# Crossed corners, outside CI, with every result and failure kept in build/crossed.log
crossed: all
	mkdir -p build
	signoff sim benches/crossed.toml amp bias wide startup -j 4 --out build/crossed > build/crossed.log 2>&1; \
	status=$$?; cat build/crossed.log; exit $$status

# C_a sweep at the five corners, outside CI, with every result kept in build/ca_sweep.log
ca-sweep: all
	mkdir -p build
	signoff sim benches/sweeps.toml ca_sweep -j 5 --out build/ca_sweep > build/ca_sweep.log 2>&1; \
	status=$$?; cat build/ca_sweep.log; exit $$status

# Filter model over all 32 codes at the five corners, outside CI, into build/model/codes.csv and doc/model_codes.png
codes: all
	mkdir -p build/model
	rm -f build/model/codes_*.csv build/model/codes.csv
	signoff sim benches/sweeps.toml codes -j 2 --out build/model/codes_sim > build/model/codes.log 2>&1; \
	status=$$?; cat build/model/codes.log; \
	$(PYTHON) benches/model.py codes-report build/model doc/model_codes.png || status=1; exit $$status

# Model yield over 10,000 mismatch samples at tt, outside CI: the filter into build/model/yield_tt.csv and
# doc/model_yield.png, the dual receiver into build/model/dual_tt.csv and doc/model_dual.png
yield: all
	mkdir -p build/model
	rm -f build/model/yield_tt.csv build/model/dual_tt.csv
	signoff sim benches/sweeps.toml yield dual_yield --corner tt -j 2 --out build/model/yield_sim > build/model/yield.log 2>&1; \
	status=$$?; cat build/model/yield.log; \
	$(PYTHON) benches/model.py yield-report build/model doc/model_yield.png doc/model_dual.png || status=1; exit $$status

# Dual receiver transients (gain, IM3, supply and modes) at the four corners that CI leaves out, into doc/dual.md
dual-corners: all
	mkdir -p build
	signoff sim signoff/foulex.toml dual_tones dual_modes --corner ss_cold,ss_hot,ff_cold,ff_hot -j 4 \
		--out build/dual_corners > build/dual_corners.log 2>&1; \
	status=$$?; cat build/dual_corners.log; \
	$(PYTHON) benches/dual.py corners-report build/dual_corners build/dual_corners.log doc/dual.md \
		$$(git rev-parse --short HEAD) || status=1; exit $$status

# Datasheet plots in doc/ from a whole sign-off run (RUN) and the model's yield set of make yield
RUN ?= build/signoff/foulex
plots:
	$(PYTHON) -m foulex.plots $(RUN) build/model/yield_tt.csv

# Control logic: the Icarus bench, and the OpenROAD flow in build/flow
logic-bench: logic
	$(PYTHON) benches/logic.py

flow: logic
	$(PYTHON) benches/flow.py

clean:
	rm -rf build
