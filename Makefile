# sram64x4 build

XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))
STIMULUS := benches/checkerboard.spice benches/checkerboard_launch.spice benches/alternate.spice benches/disturb.spice benches/disturb_ic.spice
RANDOM_STIMULUS := benches/random_words.spice benches/random_words_falling.spice benches/random_words.txt
GENERATED := spice/sram_array.spice spice/sram_array_ic.spice $(STIMULUS) $(RANDOM_STIMULUS) benches/worst_read.spice
RTL := rtl/march_c.sv rtl/sram64x4_bist.sv
COSIM_VVP := build/march_cosim/sram64x4_bist.vvp

.PHONY: all netlists generated test readwrite off_current margins_300 active_blocks crossings model_params model_aliases \
  random_words random_words_summary sense_read_mc layout layout_png march_cosim march_cosim_forced bist_flow plots plot_runs \
  plot_pictures clean

all: netlists readwrite

netlists: $(NETLISTS) $(GENERATED) $(COSIM_VVP)

generated: $(GENERATED)

# netlist one leaf cell
# xschem needs a writable home with a .xschem folder, so it gets one under build/.
# A leaf netlist must define its own subcircuit once and nothing else. ngspice
# keeps the first .subckt of a name and ignores later ones with only a warning,
# so a child's copy in a leaf netlist could silently stand in for the drawn and
# extracted child.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem build/home/.xschem
	@echo "netlist $*"
	@HOME=$(CURDIR)/build/home xschem -n -s -q -x --no_x --rcfile $(XSCHEMRC) \
	  --tcl "set top_is_subckt 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem" \
	  -o $(CURDIR)/build/xschem -N $*.spice $< > build/xschem/$*.log 2>&1 \
	  || { cat build/xschem/$*.log; exit 1; }
	@grep -q '^\.subckt $* ' $@ || { echo "error: $@ has no subcircuit $*"; rm -f $@; exit 1; }
	@! grep -n 'IS MISSING' $@ || { echo "error: $@ names a symbol that xschem could not find"; rm -f $@; exit 1; }
	@others=$$(awk -v cell='$*' 'tolower($$1) == ".subckt" && tolower($$2) != tolower(cell) { printf " %s", $$2 }' $@); \
	  if [ -n "$$others" ]; then \
	    echo "error: $@ defines subcircuits other than $*:$$others"; \
	    echo "error: a leaf netlist must not carry another cell's definition, because ngspice keeps only the first copy of a name"; \
	    rm -f $@; exit 1; \
	  fi
	@count=$$(awk -v cell='$*' 'tolower($$1) == ".subckt" && tolower($$2) == tolower(cell)' $@ | wc -l); \
	  [ "$$count" -eq 1 ] || { echo "error: $@ defines $* $$count times"; rm -f $@; exit 1; }
	@! grep -niE '^[[:space:]]*\.(include|inc|lib)[[:space:]]' $@ \
	  || { echo "error: $@ reads another file, which could bring in a second definition of a cell"; rm -f $@; exit 1; }

spice/sram_array.spice spice/sram_array_ic.spice &: scripts/sram_array.tcl
	tclsh $< spice

$(STIMULUS) &: scripts/stimulus.tcl tcl/pattern.tcl benches/pattern.txt
	tclsh scripts/stimulus.tcl benches/pattern.txt benches

benches/worst_read.spice: scripts/sense_read_mc.tcl tcl/sense_read_mc.tcl tcl/model.tcl tcl/stimulus.tcl tcl/pattern.tcl
	tclsh scripts/sense_read_mc.tcl stimulus $@

# compile the self-test wrapper for the d_cosim bench
# The bench runs eight words, so that two rows and all four column positions
# are tested in a transient of about 84 cycles.
$(COSIM_VVP): $(RTL)
	@mkdir -p build/march_cosim
	@command -v iverilog >/dev/null || { echo "error: iverilog is not installed"; exit 1; }
	@echo "iverilog sram64x4_bist, WORDS = 8"
	@iverilog -g2012 -Wall -P sram64x4_bist.WORDS=8 -s sram64x4_bist -o $@ $(RTL) > build/march_cosim/iverilog.log 2>&1 \
	  || { cat build/march_cosim/iverilog.log; rm -f $@; exit 1; }

# draw the array and its cells in Magic
# Magic reads its commands from the script, so stdin is closed to make a
# script error end the run instead of waiting at a prompt.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_CELLS := sram_bitcell sram_dummy_cell sram_replica_cell
LAYOUTS := $(patsubst %,build/layout/%.mag,$(LAYOUT_CELLS) sram_array)

layout: $(LAYOUTS)

build/layout/%.mag: layout/%.tcl layout/bitcell_parts.tcl
	@test -f $(MAGICRC) || { echo "error: no SKY130 Magic setup at $(MAGICRC)"; exit 1; }
	@mkdir -p build/layout
	@rm -f $@
	@echo "layout $*"
	@magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/$*.log 2>&1 \
	  || { cat build/layout/$*.log; exit 1; }
	@grep '^$*: ' build/layout/$*.log
	@test -f $@ || { echo "error: Magic wrote no $@, see build/layout/$*.log"; exit 1; }

build/layout/sram_array.mag: $(patsubst %,build/layout/%.mag,$(LAYOUT_CELLS))

# picture of the drawn array
build/layout/sram_array.gds: build/layout/sram_array.mag
	@echo "gds sram_array"
	@cd build/layout && printf 'load sram_array\ngds write sram_array\nquit -noprompt\n' \
	  | magic -dnull -noconsole -rcfile $(MAGICRC) > gds.log 2>&1 || { cat gds.log; exit 1; }
	@test -f $@ || { echo "error: Magic wrote no $@, see build/layout/gds.log"; exit 1; }

layout_png: build/layout/sram_array.gds
	@test -n "$(PYTHON_EXE)" || { echo "error: PYTHON_EXE is not set"; exit 1; }
	$(PYTHON_EXE) scripts/layout_png.py $< doc/sram_array_layout.png

readwrite: netlists
	signoff sim signoff/sram64x4.toml readwrite --corner tt

# March C- on the macro with the controller in d_cosim
march_cosim: netlists layout
	signoff sim signoff/sram64x4.toml march_cosim --corner tt -j 1 --out build/march_cosim/run

# the same March with one cell shorted to the supply, which must fail
# CI does not run this; doc/march_cosim.md records a run.
march_cosim_forced: netlists layout
	signoff sim signoff/sram64x4.toml march_cosim_forced --corner tt -j 1 --out build/march_cosim/forced

# off current of single devices at ff_hot, the figures the sizing comments quote
off_current:
	@test -f $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice \
	  || { echo "error: no SKY130 kit under PDK_ROOT='$(PDK_ROOT)'"; exit 1; }
	@mkdir -p build
	echo ".lib $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice ff" > build/kit_ff.spice
	cd build && ngspice -b ../benches/off_current.sp 2>&1 | tee off_current.log | grep '_pa = '
	@test "$$(grep -c '_pa = ' build/off_current.log)" -eq 10 \
	  || { echo "error: the off-current run did not print all ten figures, see build/off_current.log"; exit 1; }

# 300 fixed-seed butterfly samples at sf_hot and ff_hot, with the 95% bounds of
# Baravelli et al., Section 3.2. CI does not run this.
MARGIN_CORNERS := sf_hot ff_hot

margins_300: netlists
	@for corner in $(MARGIN_CORNERS); do \
	  echo "margins_300: 300 butterfly samples at $$corner"; \
	  signoff sim signoff/sram64x4.toml butterfly --corner $$corner --samples 300 \
	    --out build/margins_300/$$corner -j 2 || exit 1; \
	done
	tclsh scripts/margins_300.tcl $(addprefix build/margins_300/,$(MARGIN_CORNERS))

# supply current of each block at tt, and the same run at reltol 1e-4
# CI does not run this. The netlist with a supply for each block is typed out
# from the top netlist first, so that it follows every change of the top.
active_blocks: netlists layout
	tclsh scripts/block_supplies.tcl spice/sram64x4.spice build/active_blocks/sram64x4.spice
	signoff sim signoff/sram64x4.toml active_blocks --corner tt -j 1 --out build/active_blocks/run

# shortest benches of each block at the crossings of the ranges
# Each crossing is a corner of process with the supply and temperature that
# the corners do not combine. CI does not run this; doc/crossings.md records
# a run. Each line is NAME CORNER and the --at settings.
CROSSINGS := \
  ss_1v62_85c:ss_cold:temp=85 \
  ff_1v62_m40c:ff_hot:vdd=1.62,temp=-40 \
  ff_1v98_m40c:ff_hot:temp=-40 \
  sf_1v62_m40c:sf_hot:temp=-40 \
  fs_1v62_85c:fs_cold:temp=85 \
  tt_1v62_25c:tt:vdd=1.62 \
  tt_1v98_25c:tt:vdd=1.98

crossings: netlists layout
	@mkdir -p build/crossings
	@echo "crossings: readwrite at the slowest (ss_1v62_85c) and fastest (ff_1v98_m40c) crossings, in the background"
	@signoff sim signoff/sram64x4.toml readwrite --corner ss_cold --at temp=85 -j 1 \
	  --out build/crossings/ss_1v62_85c/readwrite > build/crossings/readwrite_slow.log 2>&1 & slow=$$!; \
	 signoff sim signoff/sram64x4.toml readwrite --corner ff_hot --at temp=-40 -j 1 \
	  --out build/crossings/ff_1v98_m40c/readwrite > build/crossings/readwrite_fast.log 2>&1 & fast=$$!; \
	 status=0; \
	 for crossing in $(CROSSINGS); do \
	  name=$${crossing%%:*}; rest=$${crossing#*:}; corner=$${rest%%:*}; settings=$${rest#*:}; \
	  at=$$(echo $$settings | tr ',' ' ' | sed 's/[^ ]*/--at &/g'); \
	  benches="butterfly sense_offset"; \
	  case $$name in ff_*) benches="$$benches standby";; esac; \
	  for bench in $$benches; do \
	    echo "crossings: $$bench at $$name (--corner $$corner $$at)"; \
	    signoff sim signoff/sram64x4.toml $$bench --corner $$corner $$at -j 6 \
	      --out build/crossings/$$name/$$bench || status=1; \
	  done; \
	 done; \
	 wait $$slow || status=1; wait $$fast || status=1; \
	 cat build/crossings/readwrite_slow.log build/crossings/readwrite_fast.log; \
	 exit $$status

# parameters of the timed model at the five corners
# The model bench runs two corners at a time, one core each, and each
# corner's parameter file is copied into model/params/, where the self-test
# bench, the timing flow and the datasheet read it.
MODEL_CORNERS := tt ss_cold ff_hot sf_hot fs_cold

model_params: netlists layout
	signoff sim signoff/sram64x4.toml model -j 2 --out build/model_params
	@mkdir -p model/params
	@for corner in $(MODEL_CORNERS); do \
	  source=build/model_params/spec/model/$$corner/$$corner.txt; \
	  test -f $$source || { echo "error: the model bench wrote no $$source"; exit 1; }; \
	  cp $$source model/params/$$corner.txt; \
	  echo "model_params: wrote model/params/$$corner.txt"; \
	done

# random data on all 64 words at each corner
# Each corner is one run of 129 cycles, about 40 minutes on one core, so the
# corners run side by side in the background, at most RANDOM_JOBS at once.
# RANDOM_BENCH = random_words_falling runs the same operations with inputs
# that change at the falling edge. CI does not run this.
RANDOM_CORNERS := tt ss_cold ff_hot sf_hot fs_cold
RANDOM_JOBS := 5
RANDOM_BENCH := random_words
RANDOM_RUNS := build/$(RANDOM_BENCH)

$(RANDOM_STIMULUS) &: scripts/random_words.tcl tcl/pattern.tcl tcl/stimulus.tcl
	tclsh scripts/random_words.tcl benches

random_words: SHELL := /bin/bash
random_words: netlists layout $(RANDOM_STIMULUS)
	@for corner in $(RANDOM_CORNERS); do \
	  case $$corner in tt|ss_cold|ff_hot|sf_hot|fs_cold) ;; \
	    *) echo "error: unknown corner '$$corner' in RANDOM_CORNERS"; exit 1;; esac; \
	 done
	@[[ "$(RANDOM_JOBS)" =~ ^[1-9][0-9]*$$ ]] || { echo "error: RANDOM_JOBS '$(RANDOM_JOBS)' is not a count"; exit 1; }
	@[ -n "$(strip $(RANDOM_CORNERS))" ] || { echo "error: RANDOM_CORNERS is empty"; exit 1; }
	@case "$(RANDOM_BENCH)" in random_words|random_words_falling) ;; \
	   *) echo "error: RANDOM_BENCH '$(RANDOM_BENCH)' is not random_words or random_words_falling"; exit 1;; esac
	@mkdir -p $(RANDOM_RUNS)
	@start=$$(date +%s); status=0; waiting="$(RANDOM_CORNERS)"; running=""; declare -A pids; \
	 while [ -n "$$waiting" ] || [ -n "$$running" ]; do \
	   while [ -n "$$waiting" ] && [ $$(wc -w <<< "$$running") -lt $(RANDOM_JOBS) ]; do \
	     corner=$${waiting%% *}; [ "$$corner" = "$$waiting" ] && waiting="" || waiting=$${waiting#* }; \
	     rm -rf $(RANDOM_RUNS)/$$corner; \
	     git log -1 --format='%h %s' > $(RANDOM_RUNS)/$$corner.commit; \
	     git status --porcelain --untracked-files=no | grep -q . && echo "with uncommitted changes" >> $(RANDOM_RUNS)/$$corner.commit; \
	     signoff sim signoff/sram64x4.toml $(RANDOM_BENCH) --corner $$corner -j 1 \
	       --out $(RANDOM_RUNS)/$$corner > $(RANDOM_RUNS)/$$corner.log 2>&1 & pids[$$corner]=$$!; \
	     running="$$running $$corner"; \
	     echo "$(RANDOM_BENCH): $$corner started, log in $(RANDOM_RUNS)/$$corner.log"; \
	   done; \
	   sleep 60; \
	   running=$$(for corner in $$running; do kill -0 $${pids[$$corner]} 2>/dev/null && echo -n "$$corner "; done); \
	   echo "$(RANDOM_BENCH): $$(( ($$(date +%s) - start) / 60 )) min, running: $${running:-none}$${waiting:+, waiting: $$waiting}"; \
	 done; \
	 for corner in $(RANDOM_CORNERS); do \
	   wait $${pids[$$corner]} || { echo "$(RANDOM_BENCH): $$corner failed, see $(RANDOM_RUNS)/$$corner.log"; status=1; }; \
	 done; \
	 tclsh scripts/random_words_summary.tcl $(RANDOM_RUNS) || status=1; \
	 exit $$status

# table of every corner that make random_words has run
random_words_summary:
	tclsh scripts/random_words_summary.tcl $(RANDOM_RUNS)

# the worst read of the model bench with mismatch on every device
# Each sample is the whole macro, extracted array and schematic periphery,
# through the model bench's four cycles. CI does not run this. Monte Carlo
# runs, "Worst read under mismatch", records a run. SENSE_READ_MC_CORNER picks
# another corner.
SENSE_READ_MC_CORNER := ss_cold
SENSE_READ_MC_SAMPLES := 40

sense_read_mc: netlists layout
	@echo "sense_read_mc: $(SENSE_READ_MC_SAMPLES) samples at $(SENSE_READ_MC_CORNER), two at a time"
	signoff sim signoff/sram64x4.toml sense_read_mc --corner $(SENSE_READ_MC_CORNER) \
	  --samples $(SENSE_READ_MC_SAMPLES) -j 2 --out build/sense_read_mc/$(SENSE_READ_MC_CORNER)
	tclsh scripts/sense_read_mc.tcl summary build/sense_read_mc/$(SENSE_READ_MC_CORNER) \
	  $(SENSE_READ_MC_CORNER) $(SENSE_READ_MC_SAMPLES)

# address aliases that the benches' word list catches on the model
model_aliases:
	tclsh scripts/model_aliases.tcl benches/pattern.txt model/params/tt.txt build/model_aliases

# self-test logic through OpenROAD, with the model's access times
# MODEL_PARAMS can name another folder of parameter files.
MODEL_PARAMS := model/params

bist_flow:
	tclsh scripts/bist_flow.tcl -params $(MODEL_PARAMS)

# datasheet plots
# The readwrite run at ss_cold takes about 20 minutes on one core, so it runs
# beside the butterfly runs. The histogram takes the sf_hot samples of
# make margins_300, so that it and the datasheet's bounds come from one run.
PLOTS := build/plots
PLOT_PYTHON := $(PLOTS)/venv/bin/python
MATPLOTLIB := matplotlib==3.11.2
KLAYOUT := klayout==0.30.8

plots: plot_runs plot_pictures

plot_runs: netlists layout
	@mkdir -p $(PLOTS)
	@git log -1 --format='commit %h %cs %s' > $(PLOTS)/runs.log
	@git status --porcelain --untracked-files=no | grep -q . && echo "with uncommitted changes" >> $(PLOTS)/runs.log || true
	@echo "plots: readwrite at ss_cold in the background, log in $(PLOTS)/readwrite_ss_cold.log"
	@signoff sim signoff/sram64x4.toml readwrite --corner ss_cold -j 1 \
	  --out $(PLOTS)/readwrite_ss_cold > $(PLOTS)/readwrite_ss_cold.log 2>&1 & readwrite=$$!; \
	 status=0; \
	 echo "plots: butterfly at sf_hot, nominal"; \
	 signoff sim signoff/sram64x4.toml butterfly --corner sf_hot --samples 0 -j 1 \
	   --out $(PLOTS)/butterfly_sf_hot || status=1; \
	 echo "plots: the 300 samples of make margins_300"; \
	 $(MAKE) --no-print-directory margins_300 || status=1; \
	 ln -sfn ../margins_300/sf_hot $(PLOTS)/butterfly_300_sf_hot; \
	 wait $$readwrite || status=1; \
	 tail -n 12 $(PLOTS)/readwrite_ss_cold.log; \
	 exit $$status

plot_pictures: $(PLOT_PYTHON) build/layout/sram_array.gds
	$(PLOT_PYTHON) scripts/datasheet_plots.py --layout build/layout/sram_array.gds $(PLOTS) doc

$(PLOT_PYTHON):
	python3 -m venv $(PLOTS)/venv
	$(PLOTS)/venv/bin/pip install --quiet $(MATPLOTLIB) $(KLAYOUT)

test: netlists
	tclsh tests/all.tcl

clean:
	rm -rf build
