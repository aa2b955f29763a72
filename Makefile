# Tanphi build and checks

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := tanphi_bias tanphi_ref tanphi_gm tanphi_array tanphi_comp tanphi_dac
NETLISTS := $(CELLS:%=build/xschem/%.spice)
PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all setup netlist layout layout-figure flow check demo review-offset review-headroom figures crossed \
	crossed-mismatch tone-scan clean

all: netlist

# SET-UP
setup:
	$(PYTHON) -m pip install -q --disable-pip-version-check -e ".[plot,test,logic]"
	@mkdir -p $(HOME)/.xschem

# SCHEMATICS TO SPICE
netlist: $(NETLISTS)

# xschem runs that start together need their own ~/.xschem and an in-memory undo.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o $(abspath $(@D)) $<
	@test -s $@ && grep -q '^\.subckt $*' $@

# LAYOUT
# Each drawn block from its Magic script: GDS and placement listing. Magic reads its script from standard input
# after an error, so it gets /dev/null, and an output missing after the run is a failure.
DRAWN := tanphi_array tanphi_comp tanphi_ref
layout: $(DRAWN:%=build/%.gds)

build/%.gds: layout/%.tcl layout/draw.tcl
	@mkdir -p $(@D)
	rm -f $@ build/$*.placement
	PDK_ROOT=$(PDK_ROOT) magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/$*.magic.log 2>&1
	@test -s $@ && test -s build/$*.placement || { tail -20 build/$*.magic.log; exit 1; }

# Pictures of the built GDS for the docs, committed.
layout-figure: $(DRAWN:%=build/%.gds)
	for cell in $(DRAWN); do \
	  $(PYTHON_EXE) layout/picture.py build/$$cell.gds $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp \
	    doc/$${cell}_layout.png || exit 1; \
	done

# LOGIC FLOW
# The stock OpenROAD flow on sky130hd and our timing at its slow and fast views (about 15 minutes on 2 cores).
flow:
	flow/run.sh build/flow

clean:
	rm -rf build

# CHECKS
# The unit tests, then every configuration in signoff/ whole, then the open items.
check: setup netlist layout
	$(PYTHON) -m pytest -q
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$config"; signoff run $$config || status=1; \
	done; echo "== signoff/pending"; cat signoff/pending; exit $$status

# MAIN JOB
# The whole converter at typical on a 150 mV tone, the nominal session alone: progress as it runs, then its
# figures, the codes and a plot of them. The job fails when the session wrote no summary.
DEMO_RUN := build/signoff/tanphi.sim.conv/spec/conv/tt_amp_0.15
demo: setup netlist layout
	@rm -rf build/demo && mkdir -p build/demo
	@signoff sim signoff/tanphi.toml conv --corner tt --at amp=0.15 --samples 0 > build/demo/signoff.log 2>&1 & \
	  pid=$$!; echo "conv session at tt, 150 mV (a few CPU-minutes); progress:"; \
	  tail --pid=$$pid -n +1 -F $(DEMO_RUN)/progress.log 2>/dev/null; \
	  wait $$pid; echo "signoff sim exit status $$?"; cat build/demo/signoff.log
	@test -s $(DEMO_RUN)/summary.txt || { echo "the conv session wrote no summary: see $(DEMO_RUN)/command.log"; exit 1; }
	cat $(DEMO_RUN)/summary.txt
	$(PYTHON) -m tanphi.plot $(DEMO_RUN)/tone.txt build/demo/codes.png \
	  --title "conv bench, tt, 150 mV, extracted blocks" --label "extracted blocks (tt)"
	@echo "plot: build/demo/codes.png"

# REVIEW RUNS
# A comparator offset planted beyond 3 deg in a copy of the project: the trip search must still find its flip.
review-offset: netlist layout
	rm -rf build/review/offset && mkdir -p build/review/offset/build
	rsync -a --exclude build --exclude .git ./ build/review/offset/
	cp -r build/xschem build/tanphi_array.gds build/review/offset/build/
	patch -d build/review/offset -p1 < tests/cases/comparator_offset.patch
	cd build/review/offset && signoff sim signoff/tanphi.toml conv --corner tt --at amp=0.15 --samples 0 \
	  | tee ../offset.log
	cat build/review/offset/build/signoff/tanphi.sim.conv/spec/conv/tt_amp_0.15/summary.txt

# P2 and P6 pulled about 200 mV under their level in a copy, at ss, 1.62 V, 85 C: the headroom row must miss.
review-headroom: netlist
	rm -rf build/review/headroom && mkdir -p build/review/headroom/build
	rsync -a --exclude build --exclude .git ./ build/review/headroom/
	cp -r build/xschem build/review/headroom/build/
	patch -d build/review/headroom -p1 < tests/cases/headroom_low_node.patch
	cd build/review/headroom && signoff sim corners/crossed.toml headroom --corner ss_hot | tee ../headroom.log
	grep -q '^row headroom, missed' build/review/headroom.log

# DATASHEET FIGURES
# Drawn from the conv sessions of the last `signoff run signoff/tanphi.toml` (RUN may name another run's
# folder), and committed under doc/.
RUN := build/signoff/tanphi/spec/conv
BENCHES := $(RUN:%/conv=%)
figures:
	$(PYTHON) -m tanphi.plot $(RUN)/tt_amp_0.15/tone.txt doc/codes.png \
	  --title "conv bench, tt, 150 mV, extracted blocks (signoff run)" --label "extracted blocks (tt)" > /dev/null
	$(PYTHON) -m tanphi.figures doc/boundaries.png \
	  --title "Boundary error at 150 mV, extracted blocks (signoff run)" \
	  $(foreach corner,tt ss_cold ff_hot,"$(corner)=$(RUN)/$(corner)_amp_0.15/summary.txt") \
	  $(foreach corner,tt ss_cold ff_hot,$(foreach n,1 2 3 4 5 6,"$(corner) s$(n)=$(RUN)/$(corner)_amp_0.15_sample_$(n)/summary.txt"))
	$(PYTHON) -m tanphi.curves enob doc/enob.png --title "Phase ENOB against amplitude (model, parameters from signoff run)" \
	  $(foreach corner,tt ss_cold ff_hot,"$(corner)=$(BENCHES)/model/$(corner)/parameters.json")
	$(PYTHON) -m tanphi.curves calibration doc/calibration.png --title "Start-up calibration on a 150 mV tone (logic bench, signoff run)" \
	  $(BENCHES)/logic/tt/calibration_trace.txt
	$(PYTHON) -m tanphi.curves residual doc/residual.png --title "Residual offset after trim (trim bench: model with the logic, signoff run)" \
	  $(foreach corner,tt ss_cold ff_hot,"$(corner)=$(BENCHES)/trim/$(corner)/residuals.txt")

# CROSSED CORNERS
# Each block's shortest bench at the crossings of process, supply, temperature, and R and C, outside CI. The
# rows are judged by `signoff run`; gm has no row, so its figures come from `signoff sim`. The table of the
# last run is kept in doc/crossed_corners.rst, misses too.
crossed: netlist
	@mkdir -p build
	signoff run corners/crossed.toml -j 4 > build/crossed.log 2>&1; status=$$?; cat build/crossed.log; \
	signoff sim corners/crossed.toml gm -j 2 --out build/signoff/crossed.gm > build/crossed_gm.log 2>&1 \
	  || status=1; cat build/crossed_gm.log; exit $$status

# MISMATCH AT 1.62 V AND 85 C
# The six samples of the conv bench at 150 mV and of the dac bench at ss_hot, outside CI. The conv samples take
# about 15 CPU-minutes each and the dac samples under one.
crossed-mismatch: netlist layout
	@mkdir -p build
	signoff run corners/crossed_mismatch.toml -j 3 > build/crossed_mismatch.log 2>&1; status=$$?; \
	cat build/crossed_mismatch.log; exit $$status

# CALIBRATION TONE
# The calibration's count error against tone frequency, from the model, outside CI (about 40 s). The table,
# its summary and a plot go to build/tone_scan; doc/tone_scan.rst keeps the figures of the last run.
tone-scan:
	PYTHONPATH=src $(PYTHON) -m tanphi.tone_scan build/tone_scan
