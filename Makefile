CONFIG := signoff/sevlock.toml
TYPICAL := tt_1p20V_27C
CORNERS := tt_1p20V_27C ss_1p08V_0C ff_1p32V_85C
RECORDS := doc/records

.PHONY: all lock test unit signoff pending $(addprefix bench-,holdover lock jitter los startup stability) powerup-prbs ring-temperature crossings

all: test

lock: bench-lock

test: unit signoff

unit:
	python3 -m pytest -q tests

signoff:
	signoff run $(CONFIG); status=$$?; $(MAKE) --no-print-directory pending; exit $$status

pending:
	@echo "signoff/pending:"; cat signoff/pending

bench-%:
	signoff sim $(CONFIG) $* --corner $(TYPICAL)

# recorded runs, too long for CI
powerup-prbs:
	mkdir -p $(RECORDS)
	signoff sim $(CONFIG) powerup --corner $(TYPICAL) | tee $(RECORDS)/powerup_prbs.txt

ring-temperature:
	mkdir -p $(RECORDS)
	for corner in $(CORNERS); do signoff sim $(CONFIG) stability --corner $$corner; done
