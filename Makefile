CONFIG := signoff/saida.toml
CORNER ?= tt
BENCHES := sparam noise tran power stability supply

.PHONY: test tt bench device signoff cex-sweep plots clean

test:
	python3 -m pytest -q tests

tt:
	@for bench in $(BENCHES); do signoff sim $(CONFIG) $$bench --corner tt | head -n 1 || exit 1; done

bench:
	$(if $(BENCH),,$(error give BENCH=name, one of $(BENCHES) device))
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

device:
	signoff sim $(CONFIG) device --corner $(CORNER)

signoff:
	signoff run $(CONFIG)

cex-sweep:
	python3 sweeps/cex.py

plots: signoff
	python3 doc/plots.py build/signoff/saida/spec

clean:
	rm -rf build
