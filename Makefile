CONFIG := signoff/sevlock.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TYPICAL := tt_1p20V_27C
CORNERS := tt_1p20V_27C ss_1p08V_0C ff_1p32V_85C
COMMA := ,
BENCHES := holdover lock jitter los startup stability stability_running taps por offset skew
RECORDS := build/records

CROSSINGS := ss_1p32V_0C ff_1p08V_85C ss_bcs_1p08V_0C ff_wcs_1p32V_85C
CROSSING_BENCHES := stability stability_running taps los holdover

.PHONY: all lock test unit signoff pending records crossings $(addprefix bench-,$(BENCHES)) ring-temperature powerup powerup-start plots layout layout-plot

all: test

# the main job: the whole macro locking from holdover at the typical corner
lock: bench-lock

test: unit signoff

unit:
	python3 -m pytest -q tests

# every configuration is signed off, even after one fails; the drawn cells' runs share the cores
# with the macro's, and print when the macro's run ends
CELL_CONFIGS := $(filter-out $(CONFIG),$(CONFIGS))

signoff: layout
	rm -f $(addprefix build/,$(notdir $(CELL_CONFIGS:.toml=.signoff.txt) $(CELL_CONFIGS:.toml=.signoff.status)))
	status=0; \
	for config in $(CELL_CONFIGS); do \
	  name=build/$$(basename $$config .toml); \
	  (signoff run $$config > $$name.signoff.txt 2>&1; echo $$? > $$name.signoff.status) & \
	done; \
	signoff run $(CONFIG) || status=1; \
	wait; \
	for config in $(CELL_CONFIGS); do \
	  name=build/$$(basename $$config .toml); \
	  cat $$name.signoff.txt; \
	  [ "$$(cat $$name.signoff.status 2>/dev/null)" = 0 ] || status=1; \
	done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

$(addprefix bench-,$(BENCHES)): bench-%: layout
	signoff sim $(CONFIG) $* --corner $(TYPICAL) --samples 0

# recorded runs, too long for CI; their figures are kept in doc/records.md
records: ring-temperature powerup-start powerup crossings settled-records

ring-temperature:
	mkdir -p $(RECORDS)
	for corner in $(CORNERS); do \
	  signoff sim $(CONFIG) ring_temperature --corner $$corner --samples 0 | tee -a $(RECORDS)/ring_temperature.txt; \
	done

POWERUP_CORNERS := tt_1p20V_27C ss_1p08V_0C

powerup:
	mkdir -p $(RECORDS)
	rm -f $(RECORDS)/powerup.txt
	for corner in $(POWERUP_CORNERS); do \
	  signoff sim $(CONFIG) powerup --corner $$corner --samples 0 | tee -a $(RECORDS)/powerup.txt; \
	done

powerup-start:
	mkdir -p $(RECORDS)
	signoff sim $(CONFIG) powerup_start --corner $(TYPICAL) --samples 0 | tee $(RECORDS)/powerup_start.txt

plots:
	python3 scripts/plot_lock.py build/signoff/sevlock.sim.lock/spec/lock/$(TYPICAL) doc/lock_typical.png \
	  --title "lock from holdover to PRBS7, extracted vco_core, $(TYPICAL) (make lock)"

# each block's shortest bench at the crossings of the supply and temperature ranges and of passives against devices
crossings:
	mkdir -p $(RECORDS)
	for bench in $(CROSSING_BENCHES); do for corner in $(CROSSINGS); do \
	  signoff sim benches/crossings.toml $$bench --corner $$corner --samples 0 | tee -a $(RECORDS)/crossings.txt; \
	done; done

# vco_core layout, drawn with the kit's pcells
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

layout:
	mkdir -p build/gds
	$(KLAYOUT) -r layout/vco_core.py -rd output=build/gds/vco_core.gds

layout-plot: layout
	$(KLAYOUT) -r scripts/layout_png.py -rd gds=build/gds/vco_core.gds -rd png=doc/vco_core_layout.png \
	  -rd lyp=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp -rd width=520 -rd height=900

# the holdover bench trimmed and held on a settled ring, at each process corner over the supply and
# temperature ranges
.PHONY: settled-records
settled-records: layout
	mkdir -p $(RECORDS)
	signoff sim $(CONFIG) holdover_settled --corner $(subst $(eval) ,$(COMMA),$(CORNERS)) --at vdd=1.08,1.32 --at temp=0,85 \
	  --samples 0 -j 8 | tee $(RECORDS)/holdover_settled.txt

# the jitter bench, with its supply ripple, at the slow and fast corners
.PHONY: ripple-records
ripple-records: layout
	mkdir -p $(RECORDS)
	rm -f $(RECORDS)/ripple.txt
	for corner in ss_1p08V_0C ff_1p32V_85C; do \
	  signoff sim $(CONFIG) jitter --corner $$corner --samples 0 | tee -a $(RECORDS)/ripple.txt; \
	done

# offset and skew benches over 20 mismatch samples at the slow and fast corners
.PHONY: offset-records
offset-records: layout
	mkdir -p $(RECORDS)
	rm -f $(RECORDS)/offset.txt $(RECORDS)/skew.txt
	for corner in ss_1p08V_0C ff_1p32V_85C; do \
	  signoff sim $(CONFIG) skew --corner $$corner --samples 20 -j 2 | tee -a $(RECORDS)/skew.txt; \
	  signoff sim $(CONFIG) offset --corner $$corner --samples 20 -j 2 | tee -a $(RECORDS)/offset.txt; \
	done

# a second draw of mismatch samples beside CI's default one, each bench in a folder of its own
SECOND_DRAW := 1
DRAW := $(RECORDS)/draw$(SECOND_DRAW)
DRAW_JOBS := 4

.PHONY: draw-skew draw-offset draw-lock draw-holdover draw-records
draw-records: draw-skew draw-offset draw-lock draw-holdover

DRAW_CORNERS_skew := $(CORNERS)
DRAW_CORNERS_offset := $(CORNERS)
DRAW_CORNERS_lock := ss_1p08V_0C ff_1p32V_85C
DRAW_CORNERS_holdover := ss_1p08V_0C ff_1p32V_85C
DRAW_SAMPLES_lock := 10

draw-skew draw-offset draw-lock draw-holdover: draw-%: layout
	mkdir -p $(DRAW)
	for corner in $(DRAW_CORNERS_$*); do \
	  signoff sim $(CONFIG) $* --corner $$corner --samples $(or $(DRAW_SAMPLES_$*),20) --seed $(SECOND_DRAW) \
	    -j $(DRAW_JOBS) --out $(DRAW)/$*.$$corner > $(DRAW)/$*.$$corner.txt 2>&1 \
	    || echo "$* $$corner: a row was missed or a run failed, see $(DRAW)/$*.$$corner.txt"; \
	done
