# ramlmv: GPS L1 front-end macro in IHP SG13G2.
#   make sim CORNER=tt     the whole channel (trim, then the long run), two mismatch samples
#   make trim CORNER=tt    the trim alone (outside sign-off), writes build/trim/CORNER_s1/code
#   make model CORNER=tt   the model's figures at one corner, each with its source
#   make test              measurement tests (pytest), then `signoff run` on each configuration
#   make gmid              gm/ID tables and thresholds in build/gmid (generated, not committed)
#   make bench BENCH=vgstab CORNER=tt   one sign-off bench at one corner
#   make crossed           each block's shortest bench at the crossed corners (outside sign-off):
#                          build/crossed/BENCH.log, one bench at a time over JOBS cores
#   make layout            the drawn cells' GDS in build/gds (layout/NAME.py, KLayout with the kit's PCells)
#   make layout-png        doc/NAME_layout.png of each drawn cell (committed)
#   make pex               each drawn cell's extracted netlist with its fingers merged (build/pex)
#   make datasheet         doc/datasheet.md and its plots from the last `signoff run` (build/signoff/ramlmv)
#   make mc JOBS=3         mismatch samples outside CI (build/mc/BENCH), summarised in doc/mc.md
CORNER ?= tt
SEED ?= 1
BENCH ?= vgstab
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
LIMITS := $(wildcard signoff/*.limits.toml)
# drawn cells: layout/NAME.py writes build/gds/NAME.gds
LAYOUTS := lmv bank
KLAYOUT ?= klayout
KLAYOUT_ENV = KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

CROSSED_CORNERS := x_ss_hv_cold x_ff_lv_hot x_ff_lv_cold x_ss_bcs_cold x_ff_wcs_hot x_sf x_fs
# lmv: the channel (the trim, then the long run); bank: the tank bench; vgamp: vgstab; bias and
# start-up: the startup bench; the whole channel's operating point: headroom
CROSSED_BENCHES := vgstab startup headroom tank channel
CROSSED_SAMPLES := 2
JOBS ?= 4
# mismatch samples (make mc): the short benches at two corners, the whole channel at tt
MC_SHORT := vgstab startup headroom
MC_SHORT_CORNERS := tt,ss_cold
MC_SHORT_SAMPLES := 30
MC_CHANNEL_SAMPLES := 8
comma := ,
space := $(empty) $(empty)

.PHONY: sim trim model test pytest signoff gmid bench layout layout-png pex clean crossed datasheet mc

sim: layout pex
	signoff sim signoff/ramlmv.toml channel --corner $(CORNER) --samples 2

trim: layout pex
	$(PYTHON) benches/channel.py --trim-only --corner $(CORNER) --seed $(SEED)

model: layout pex
	signoff sim signoff/ramlmv.toml model --corner $(CORNER) --out build/model
	@cat build/model/spec/model/$(CORNER)/command.log

bench: layout pex
	signoff sim signoff/ramlmv.toml $(BENCH) --corner $(CORNER)

crossed: layout pex
	@mkdir -p build/crossed; for b in $(CROSSED_BENCHES); do \
	  echo "== crossed: $$b at $(CROSSED_CORNERS)"; \
	  signoff sim crossed/ramlmv_crossed.toml $$b --corner $(subst $(space),$(comma),$(CROSSED_CORNERS)) \
	    --samples $(CROSSED_SAMPLES) -j $(JOBS) --out build/crossed/$$b > build/crossed/$$b.log 2>&1 \
	    || echo "   $$b: signoff sim exited non-zero"; \
	  grep -E "^$$b |rror|fail" build/crossed/$$b.log || true; done

# each sim's exit status is recorded and the summary is still written; it fails on any failed sample
mc: layout pex
	@mkdir -p build/mc
	@dirty=$$(git status --porcelain --untracked-files=no | awk '{print $$2}' | xargs); \
	  echo "$$(git rev-parse --short HEAD)$${dirty:+ with uncommitted changes to $$dirty}" > build/mc/commit; \
	  date -u "+%Y-%m-%d %H:%M UTC" > build/mc/started
	@status=0; for b in $(MC_SHORT); do \
	  echo "== mc: $$b at $(MC_SHORT_CORNERS), $(MC_SHORT_SAMPLES) samples"; \
	  signoff sim signoff/ramlmv.toml $$b --corner $(MC_SHORT_CORNERS) --samples $(MC_SHORT_SAMPLES) -j $(JOBS) \
	    --out build/mc/$$b > build/mc/$$b.log 2>&1 || { echo "   $$b: signoff sim exited non-zero"; status=1; }; done; \
	echo "== mc: channel at tt, $(MC_CHANNEL_SAMPLES) samples"; \
	signoff sim signoff/ramlmv.toml channel --corner tt --samples $(MC_CHANNEL_SAMPLES) -j $(JOBS) \
	  --out build/mc/channel > build/mc/channel.log 2>&1 || { echo "   channel: signoff sim exited non-zero"; status=1; }; \
	$(PYTHON) tools/mc_summary.py --command "make mc JOBS=$(JOBS)" \
	  $(foreach b,$(MC_SHORT),$(b):$(MC_SHORT_CORNERS):$(MC_SHORT_SAMPLES)) channel:tt:$(MC_CHANNEL_SAMPLES) && exit $$status

# the datasheet reads a whole sign-off run: `make signoff` or `signoff run signoff/ramlmv.toml` first
datasheet:
	$(PYTHON) tools/datasheet.py build/signoff/ramlmv --doc doc

gmid: build/gmid/vth.txt

build/gmid/vth.txt: tools/gmid.py
	$(PYTHON) tools/gmid.py build/gmid

layout: $(LAYOUTS:%=build/gds/%.gds)

# the drawing scripts read their devices' sizes from the cells' netlists
build/gds/%.gds: layout/%.py cells/%.sp
	$(KLAYOUT_ENV) $(KLAYOUT) -zz -r $<

# Magic's extraction (signoff extract, which also runs the LVS match) with each MOS's fingers
# merged back into one device (tools/pexmerge.py): the netlist that every sign-off run simulates
pex: $(LAYOUTS:%=build/pex/%.spice)

build/pex/%.spice: build/gds/%.gds cells/%.sp tools/pexmerge.py
	signoff extract -D pex= --to build/magic signoff/$*.toml $*
	@mkdir -p build/pex
	$(PYTHON) tools/pexmerge.py build/magic/$*.spice $@

layout-png: $(LAYOUTS:%=doc/%_layout.png)

doc/%_layout.png: build/gds/%.gds layout/png.py
	$(KLAYOUT_ENV) $(KLAYOUT) -zz -rd gds=$< -rd png=$@ -r layout/png.py

pytest:
	$(PYTHON) -m pytest -q

signoff: layout pex
	@set -e; for c in $(filter-out $(LIMITS),$(CONFIGS)); do \
	  echo "== signoff run $$c"; signoff run $$c; done

test: pytest signoff

clean:
	rm -rf build
