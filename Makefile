# customasymsram

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
# the drawn blocks' own configurations (each a few minutes at most) run side by side before the macro's
BLOCK_CONFIGS := $(filter-out signoff/sram16x16.toml,$(CONFIGS))
# periphery leaf blocks drawn by layout/<block>.tcl through layout/leaf.tcl
LEAVES := wdrv sense rowslice

.PHONY: all rw netlists test unit signoff pending clean

all: rw

# checkerboard write and read at the typical corner
rw: layout
	signoff sim signoff/sram16x16.toml macro_rw --corner tt --at vdd=1.2 --at temp=27 --at fclk=100e6

# regenerate the typed-out netlists, stimulus and start states
netlists:
	$(PYTHON) cells/gen_netlists.py
	$(PYTHON) cells/gen_rowdec.py > cells/rowdec.spice
	$(PYTHON) cells/gen_rowdec.py rowslice > cells/rowslice.spice
	$(PYTHON) cells/gen_rowdec.py predec > cells/predec.spice
	$(PYTHON) cells/gen_ctrl.py > cells/ctrl.spice
	$(PYTHON) benches/gen_stimulus.py
	$(PYTHON) benches/blocks/gen_fall.py

# The macro's sign-off (about 90 minutes on 8 cores in run R) runs in the foreground from the start; the unit
# tests, the rule script and the leaf blocks' sign-offs (about 2 minutes together) run beside it, their
# output held in build/logs and printed after the macro's. Both parts' failures fail the target.
test: layout
	@mkdir -p build/logs; \
	$(MAKE) -k --no-print-directory unit check-rules signoff-blocks > build/logs/test-beside.log 2>&1 & beside=$$!; \
	echo "== signoff run signoff/sram16x16.toml"; \
	signoff run signoff/sram16x16.toml; macro=$$?; \
	wait $$beside; others=$$?; \
	echo "== the unit tests, the rule script and the leaf blocks' sign-offs (run beside the macro's)"; \
	cat build/logs/test-beside.log; \
	$(MAKE) --no-print-directory pending; \
	test $$macro -eq 0 && test $$others -eq 0

unit:
	$(PYTHON) -m pytest -q tests

signoff: layout signoff-blocks
	@echo "== signoff run signoff/sram16x16.toml"
	signoff run signoff/sram16x16.toml

# the leaf blocks' configurations side by side (a minute or two); reads build/layout, which it does not draw
signoff-blocks:
	@mkdir -p build/logs; status=0; pids=""; \
	for config in $(BLOCK_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  signoff run $$config > build/logs/signoff-$$name.log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(BLOCK_CONFIGS); do \
	  echo "== signoff run $$config"; cat build/logs/signoff-$$(basename $$config .toml).log; \
	done; \
	test $$status -eq 0

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# the blocks' short benches and the array's and bitcell's own at the specification's crossings, two runs at
# a time (tens of minutes; not part of test, and CI does not run it): runs in build/crossings, table in
# doc/crossings.md
.PHONY: crossings
crossings: layout
	$(PYTHON) benches/crossings.py

# the input latches' hold under mismatch (rows hold_*): one input path, 200 fixed-seed samples at each of the
# three window points (about 4 CPU minutes a point)
.PHONY: hold-mismatch
hold-mismatch:
	signoff sim -j 2 signoff/sram16x16.toml hold --corner ss --at vdd=0.85 --at temp=-40 --at fclk=20e6 --samples 200 --out build/hold/slow
	signoff sim -j 2 signoff/sram16x16.toml hold --corner ff --at vdd=1.32 --at temp=85 --at fclk=100e6 --samples 200 --out build/hold/fast
	signoff sim -j 2 signoff/sram16x16.toml hold --corner sf --at vdd=0.75 --at temp=-40 --at fclk=10e6 --samples 200 --out build/hold/low

# the fall sequence and the replica detector's race against the real wordlines: the 30 points of row
# fall_trip, two at a time (about 10 CPU minutes)
.PHONY: fall
fall:
	signoff sim -j 2 signoff/sram16x16.toml fall --corner tt,ss,ff,sf,fs --at vdd=0.75,0.85,1.32 --at temp=-40,85 --out build/fall

# measure LU.b and the wide-metal spacing rules on the tiled array
.PHONY: rules check-rules signoff-blocks
rules: layout check-rules

check-rules:
	$(PYTHON) layout/check_rules.py build/layout/array.gds --top array
	@for leaf in $(LEAVES); do \
	  $(PYTHON) layout/check_rules.py build/layout/$$leaf.gds --top $$leaf || exit 1; \
	done

clean:
	rm -rf build spec

.PHONY: layout layout-png

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

# draw the bitcell, tap and precharge cells and tile the array (build/layout/array.gds), then each
# periphery leaf block (build/layout/<block>.gds)
layout:
	mkdir -p build/layout
	rm -f build/layout/array.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/array.tcl < /dev/null > build/layout.log 2>&1 || (cat build/layout.log; exit 1)
	@test -s build/layout/array.gds || (cat build/layout.log; echo "layout: no build/layout/array.gds"; exit 1)
	@tail -1 build/layout.log
	@for leaf in $(LEAVES); do \
	  rm -f build/layout/$$leaf.gds; \
	  BLOCK=$$leaf magic -dnull -noconsole -rcfile $(MAGICRC) layout/leaf.tcl < /dev/null > build/layout-$$leaf.log 2>&1 || { cat build/layout-$$leaf.log; exit 1; }; \
	  test -s build/layout/$$leaf.gds || { cat build/layout-$$leaf.log; echo "layout: no build/layout/$$leaf.gds"; exit 1; }; \
	  tail -1 build/layout-$$leaf.log; \
	done

# pictures of the bitcell, the array and the column slices for the datasheet: doc/img/hdcell.png,
# doc/img/array.png, doc/img/wdrv.png, doc/img/sense.png, doc/img/rowslice.png
layout-png: layout
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/pictures.py

# the model's check at the typical corner: block runs, margin sweep, Icarus, whole-macro access (about 4 CPU min)
.PHONY: model bist flow
model: layout
	signoff sim signoff/sram16x16.toml model_check --corner tt --out build/model

# the March C- self-test's bench on the model and its reset test (Icarus), and its stock OpenROAD flow
bist:
	signoff sim signoff/sram16x16.toml bist_sim --corner tt --out build/bist/sim
	signoff sim signoff/sram16x16.toml bist_reset --corner tt --out build/bist/reset

flow:
	signoff sim signoff/sram16x16.toml bist_flow --corner tt --out build/bist/flow

# the datasheet's runs (not part of test, and CI does not run them; results recorded in doc/data, failures too):
# shmoo, 21 macro_rw runs at sf over supply (0.60 to 1.00 V) and temperature, about 20 CPU min each alone;
# fmax, the highest clock at 0.85 V at every corner, -40 and 85 C, bisected to 5 MHz between 50 and 230 MHz:
# about 50 macro_window runs of 3 to 5 CPU min; phases, t_CH,min and t_CL,min at ss, -40 C at 0.85, 1.08 and
# 1.32 V, bisected to 0.1 ns: about 25 macro_window runs of about 5 CPU min (at most four runs at once on the
# machine, both together);
# access-sweep, 30 macro_access runs, about 2 CPU min each; model-runs, model_check at the five corners;
# butterfly, the bitcell's butterfly at ff, 85 C, 0.85 V, nominal and 30 mismatch samples
.PHONY: shmoo fmax phases access-sweep model-runs butterfly plots datasheet-runs
shmoo: layout
	$(PYTHON) benches/sweeps.py shmoo --at-once 4

fmax: layout
	rm -rf build/sweeps/fmax
	$(PYTHON) benches/sweeps.py fmax --at-once 4

phases: layout
	rm -rf build/sweeps/phases
	$(PYTHON) benches/sweeps.py phases --at-once 4

access-sweep: layout
	$(PYTHON) benches/sweeps.py access --at-once 2

model-runs: layout
	$(PYTHON) benches/sweeps.py model --at-once 5

butterfly:
	rm -rf build/sweeps/butterfly
	signoff sim signoff/sram16x16.toml cell_margins --corner ff --at vdd=0.85 --at temp=85 --samples 0 --out build/sweeps/butterfly/nominal
	signoff sim signoff/sram16x16.toml cell_margins --corner ff --at vdd=0.85 --at temp=85 --samples 30 --out build/sweeps/butterfly/samples

datasheet-runs: shmoo fmax phases access-sweep model-runs butterfly

# doc/img/{butterfly,shmoo,fmax,access,margins}.png from the runs above, and the fmax table on stdout
plots:
	$(PYTHON) benches/plots.py all build/sweeps/model
