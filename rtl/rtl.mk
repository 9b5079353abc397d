# rtl/rtl.mk: the logic's rules, included by the top Makefile and run from the project root.
#   make cosim        build/cosim/beglo_cosim.so, beglo_ctrl for ngspice's d_cosim (model/ctrl.sp)
#   make logic-bench  the Verilator bench: beglo_ctrl against a behavioural DCO and detector;
#                     prints "failures = N" and "listed_misses = N" on standard output
#   make ramp-harness build/ramp/Vtb_ramp: beglo_ctrl against a measured DCO table, the temperature
#                     ramp of design review D7 (tb/tb_ramp.cpp; run by model/model_bench.py)
#   make reset-test   Icarus: beglo_ctrl through reset, no x or z on an output after it (tb/tb_reset.sv)
#   make start-band   regenerate rtl/beglo_start_band_pkg.sv and tb/bands_tt.h from the model bench's
#                     tt points, tests/cases/model_points_tt.json (BANDS=FILE: another JSON or a CSV)
# Build products go under build/ (not committed). Verilator's own C++ flags (no -march=native).

VERILATOR ?= verilator
NGSPICE   ?= ngspice
IVERILOG  ?= iverilog
VVP       ?= vvp
RTL_SRC   := rtl/beglo_start_band_pkg.sv rtl/beglo_rst_sync.sv rtl/beglo_ctrl.sv
TB_SRC    := tb/tb_logic.cpp tb/dco_model.h tb/bands_tt.h

.PHONY: logic-bench cosim start-band reset-test ramp-harness

start-band:
	$(PYTHON) rtl/start_band.py $(if $(BANDS),--bands $(BANDS))

# vlnggen names its output after a .v argument; with .sv sources it writes ".so": renamed here.
# It exits 0 when Verilator or the compiler fails, so the library's presence is the check. Each
# build runs in its own folder and the library is renamed into place, so two builds at once (the
# checkout is shared) never see each other's half-built files.
build/cosim/beglo_cosim.so: $(RTL_SRC) rtl/beglo_cosim.sv
	@command -v $(VERILATOR) >/dev/null || { echo "cosim: verilator not found" >&2; exit 1; }
	@mkdir -p build/cosim
	@tmp=$$(mktemp -d build/cosim/vlnggen.XXXXXX) && \
	( cd $$tmp && $(NGSPICE) vlnggen -- --top-module beglo_cosim \
	  $(abspath $(RTL_SRC) rtl/beglo_cosim.sv) > vlnggen.log 2>&1 ) ; \
	if test -f $$tmp/.so; then mv -f $$tmp/.so $@ && mv -f $$tmp/vlnggen.log build/cosim/ \
	  && rm -rf $$tmp; else tail -20 $$tmp/vlnggen.log >&2; \
	  echo "cosim: build failed ($$tmp/vlnggen.log)" >&2; exit 1; fi

cosim: build/cosim/beglo_cosim.so

# Verilate beglo_ctrl with a C++ bench: $(call verilate,DIR,BINARY,BENCH.cpp,TARGET NAME)
define verilate
	@command -v $(VERILATOR) >/dev/null || { echo "$(4): verilator not found" >&2; exit 1; }
	@mkdir -p $(1)
	@tmp=$$(mktemp -d $(1)/obj.XXXXXX) && \
	if $(VERILATOR) --cc --exe --build -j 2 -Wall --top-module beglo_ctrl --Mdir $$tmp \
	  -o $(2) -CFLAGS -O2 $(RTL_SRC) $(abspath $(3)) > $$tmp/build.log 2>&1; \
	then mv -f $$tmp/$(2) $(1)/$(2) && mv -f $$tmp/build.log $(1)/ && rm -rf $$tmp; \
	else tail -30 $$tmp/build.log >&2; echo "$(4): build failed ($$tmp/build.log)" >&2; \
	  exit 1; fi
endef

build/logic/Vtb_logic: $(RTL_SRC) $(TB_SRC)
	$(call verilate,build/logic,Vtb_logic,tb/tb_logic.cpp,logic-bench)

logic-bench: build/logic/Vtb_logic
	@build/logic/Vtb_logic

build/ramp/Vtb_ramp: $(RTL_SRC) tb/tb_ramp.cpp tb/dco_model.h tb/bands_tt.h
	$(call verilate,build/ramp,Vtb_ramp,tb/tb_ramp.cpp,ramp-harness)

ramp-harness: build/ramp/Vtb_ramp

# The testbench comes first: its timescale then covers the RTL, which states none.
build/reset/tb_reset.vvp: tb/tb_reset.sv $(RTL_SRC)
	@command -v $(IVERILOG) >/dev/null || { echo "reset-test: iverilog not found" >&2; exit 1; }
	@mkdir -p build/reset
	@tmp=$$(mktemp build/reset/vvp.XXXXXX) && \
	if $(IVERILOG) -g2012 -o $$tmp tb/tb_reset.sv $(RTL_SRC) > build/reset/build.log 2>&1; \
	then mv -f $$tmp $@; else cat build/reset/build.log >&2; rm -f $$tmp; \
	  echo "reset-test: build failed (build/reset/build.log)" >&2; exit 1; fi

reset-test: build/reset/tb_reset.vvp
	@set -o pipefail; $(VVP) -n build/reset/tb_reset.vvp | tee build/reset/run.log && \
	  grep -q "^reset_test: PASS" build/reset/run.log
