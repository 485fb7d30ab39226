CONFIG := signoff/saida.toml
CORNER ?= tt
BENCHES := sparam noise tran power stability supply
LAYOUTS := input_pair gain_switch bias_mirror
PYTHON_EXE ?= python3

.PHONY: test tt bench device signoff layout layout-plots standin crossings cex-sweep model-linearity model-modestep plots clean

test:
	python3 -m pytest -q tests

tt:
	@for bench in $(BENCHES); do signoff sim $(CONFIG) $$bench --corner tt | head -n 1 || exit 1; done

bench:
	$(if $(BENCH),,$(error give BENCH=name, one of $(BENCHES) device))
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

device:
	signoff sim $(CONFIG) device --corner $(CORNER)

signoff: layout
	signoff run $(CONFIG)

# Every script redraws its block, so a patched copy never keeps an old GDS
layout: $(addprefix layout_,$(LAYOUTS))

layout_%:
	$(PYTHON_EXE) layout/$*.py

standin:
	python3 sweeps/standin.py input_pair --record sweeps/standin.csv

# Once before the corners close, outside CI; a missed row is recorded in the table and fails the target
crossings: layout
	python3 sweeps/crossings.py

cex-sweep:
	python3 sweeps/cex.py

# Outside CI, from the model bench's files copied per corner into build/records/model; a failed point is
# recorded in the table and fails the target
model-linearity:
	python3 sweeps/model_records.py linearity

model-modestep:
	python3 sweeps/model_records.py modestep

layout-plots: layout
	$(PYTHON_EXE) doc/layout_plots.py

plots: signoff
	python3 doc/plots.py build/signoff/saida/spec

clean:
	rm -rf build
