CONFIG := signoff/sevlock.toml
TYPICAL := tt_1p20V_27C
CORNERS := tt_1p20V_27C ss_1p08V_0C ff_1p32V_85C
BENCHES := holdover lock jitter los startup stability taps por
RECORDS := build/records

.PHONY: all lock test unit signoff pending records $(addprefix bench-,$(BENCHES)) ring-temperature powerup powerup-start plots

all: test

# the main job: the whole macro locking from holdover at the typical corner
lock: bench-lock

test: unit signoff

unit:
	python3 -m pytest -q tests

signoff:
	signoff run $(CONFIG); status=$$?; $(MAKE) --no-print-directory pending; exit $$status

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

bench-%:
	signoff sim $(CONFIG) $* --corner $(TYPICAL) --samples 0

# recorded runs, too long for CI; their figures are kept in doc/records.md
records: ring-temperature powerup-start powerup

ring-temperature:
	mkdir -p $(RECORDS)
	for corner in $(CORNERS); do \
	  signoff sim $(CONFIG) ring_temperature --corner $$corner --samples 0 | tee -a $(RECORDS)/ring_temperature.txt; \
	done

powerup:
	mkdir -p $(RECORDS)
	signoff sim $(CONFIG) powerup --corner $(TYPICAL) --samples 0 | tee $(RECORDS)/powerup.txt

powerup-start:
	mkdir -p $(RECORDS)
	signoff sim $(CONFIG) powerup_start --corner $(TYPICAL) --samples 0 | tee $(RECORDS)/powerup_start.txt

plots:
	python3 scripts/plot_lock.py build/signoff/sevlock.sim.lock/spec/lock/$(TYPICAL) doc/lock_typical.png \
	  --title "lock from holdover to PRBS7, schematic, $(TYPICAL) (make lock)"

# offset and skew benches over 20 mismatch samples at the slow and fast corners
.PHONY: offset-records
offset-records:
	mkdir -p $(RECORDS)
	rm -f $(RECORDS)/offset.txt $(RECORDS)/skew.txt
	for corner in ss_1p08V_0C ff_1p32V_85C; do \
	  signoff sim $(CONFIG) skew --corner $$corner --samples 20 -j 2 | tee -a $(RECORDS)/skew.txt; \
	  signoff sim $(CONFIG) offset --corner $$corner --samples 20 -j 2 | tee -a $(RECORDS)/offset.txt; \
	done
