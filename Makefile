CONFIG := signoff/saida.toml
CORNER ?= tt
BENCHES := sparam noise tran power stability supply
LAYOUTS := input_pair gain_switch bias_mirror tuned_load cascode_bias
PYTHON_EXE ?= python3
RECORD_CORNERS := tt ss_hot ss_cold ff_cold
MODEL_RUNS := build/signoff/saida.sim.model/spec/model

.PHONY: test tt bench device signoff layout core rules floorplan wire-cap layout-plots standin crossings cex-sweep model model-params model-linearity model-modestep wake-tone wake-toggles wake-plot plots clean

test:
	python3 -m pytest -q tests

# A pipe into head would hide a failed sim, so the output is held and printed whole on failure.
tt:
	@for bench in $(BENCHES); do \
	  out=$$(signoff sim $(CONFIG) $$bench --corner tt) || { printf '%s\n' "$$out"; exit 1; }; \
	  printf '%s\n' "$$out" | head -n 1; \
	done

bench:
	$(if $(BENCH),,$(error give BENCH=name, one of $(BENCHES) device))
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

device:
	signoff sim $(CONFIG) device --corner $(CORNER)

model:
	signoff sim $(CONFIG) model --corner $(CORNER)

signoff: layout
	signoff run $(CONFIG)

# Every script redraws its block, so a patched copy never keeps an old GDS. The core is
# assembled from the blocks' GDS, and its abstract is written from the core's GDS.
layout: $(addprefix layout_,$(LAYOUTS)) core

layout_%:
	$(PYTHON_EXE) layout/$*.py

core: $(addprefix layout_,$(LAYOUTS))
	$(PYTHON_EXE) layout/saida_core.py
	rm -f build/layout/saida_core.lef
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
	  layout/saida_core_lef.tcl > build/layout/saida_core.lef.log 2>&1 || { cat build/layout/saida_core.lef.log; exit 1; }
	@test -s build/layout/saida_core.lef || { echo "no LEF written, see build/layout/saida_core.lef.log"; exit 1; }

# The rule script of our own on every drawn block
rules: layout
	@for cell in $(LAYOUTS); do echo "$$cell:"; $(PYTHON_EXE) layout/rules.py build/layout/$$cell.gds || exit 1; done

# The floorplan's tables and picture, from the drawn blocks and the wire table
floorplan: layout
	python3 layout/floorplan.py --plot doc/img/floorplan.png

# Capacitance per um of every wire layer and width that the floorplan draws
WIRES := "TopMetal2 2" "TopMetal2 4" "TopMetal2 6" "Metal5 0.5" "Metal5 8" "Metal2 0.5"
wire-cap:
	@for wire in $(WIRES); do python3 layout/wire_cap.py $$wire --record doc/wire_cap.csv || exit 1; done

standin:
	python3 sweeps/standin.py input_pair --record sweeps/standin.csv

# Once before the corners close, outside CI; a missed row is recorded in the table and fails the target
crossings: layout
	python3 sweeps/crossings.py

cex-sweep:
	python3 sweeps/cex.py

# The model bench at each corner, one at a time because every run empties the sim folder first
model-params: layout
	@for corner in $(RECORD_CORNERS); do \
	  mkdir -p build/records/model/$$corner || exit 1; \
	  signoff sim $(CONFIG) model --corner $$corner > build/records/model/$$corner/sim.log 2>&1 || exit 1; \
	  cp $(MODEL_RUNS)/$$corner/model_params.txt $(MODEL_RUNS)/$$corner/noise_gain.dat build/records/model/$$corner/ || exit 1; \
	  echo "$$corner: build/records/model/$$corner"; \
	done

# Outside CI; a failed point is recorded in the table and fails the target
model-linearity: model-params
	python3 sweeps/model_records.py linearity

model-modestep: model-params
	python3 sweeps/model_records.py modestep

# Tone runs through power-down, once and outside CI, two at a time (each about 15 minutes);
# a run that fails or does not settle is recorded in the table and fails the target
wake-tone: layout
	python3 sweeps/wake_tone.py tone

wake-toggles: layout
	python3 sweeps/wake_tone.py toggles

# From the records above and the wake bench runs that wake-tone leaves in build/records
wake-plot:
	python3 doc/wake_plot.py

layout-plots: layout
	$(PYTHON_EXE) doc/layout_plots.py

plots: signoff
	python3 doc/plots.py build/signoff/saida/spec

clean:
	rm -rf build
