# ramlmv: GPS L1 front-end macro in IHP SG13G2.
#   make sim CORNER=tt     the whole channel (trim, then the long run), two mismatch samples
#   make trim CORNER=tt    the trim alone (outside sign-off), writes build/trim/CORNER_s1/code
#   make test              measurement tests (pytest), then `signoff run` on each configuration
#   make gmid              gm/ID tables and thresholds in build/gmid (generated, not committed)
#   make bench BENCH=vgstab CORNER=tt   one sign-off bench at one corner
#   make layout            the drawn cells' GDS in build/gds (layout/NAME.py, KLayout with the kit's PCells)
#   make layout-png        doc/NAME_layout.png of each drawn cell (committed)
CORNER ?= tt
SEED ?= 1
BENCH ?= vgstab
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
LIMITS := $(wildcard signoff/*.limits.toml)
# drawn cells: layout/NAME.py writes build/gds/NAME.gds
LAYOUTS := lmv
KLAYOUT ?= klayout
KLAYOUT_ENV = KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: sim trim test pytest signoff gmid bench layout layout-png clean

sim:
	signoff sim signoff/ramlmv.toml channel --corner $(CORNER) --samples 2

trim:
	$(PYTHON) benches/channel.py --trim-only --corner $(CORNER) --seed $(SEED)

bench:
	signoff sim signoff/ramlmv.toml $(BENCH) --corner $(CORNER)

gmid: build/gmid/vth.txt

build/gmid/vth.txt: tools/gmid.py
	$(PYTHON) tools/gmid.py build/gmid

layout: $(LAYOUTS:%=build/gds/%.gds)

build/gds/%.gds: layout/%.py
	$(KLAYOUT_ENV) $(KLAYOUT) -zz -r $<

layout-png: $(LAYOUTS:%=doc/%_layout.png)

doc/%_layout.png: build/gds/%.gds layout/png.py
	$(KLAYOUT_ENV) $(KLAYOUT) -zz -rd gds=$< -rd png=$@ -r layout/png.py

pytest:
	$(PYTHON) -m pytest -q

signoff: layout
	@set -e; for c in $(filter-out $(LIMITS),$(CONFIGS)); do \
	  echo "== signoff run $$c"; signoff run $$c; done

test: pytest signoff

clean:
	rm -rf build
