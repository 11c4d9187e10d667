# txmix: tests and sign-off
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: check test signoff sim crossings lo-split budget pnp-draw clean

check: test signoff

test:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# one bench at one corner while designing: make sim BENCH=conv
sim:
	signoff sim signoff/txmixer.toml $(BENCH) --corner $(CORNER) --samples 0

# Shortest bench of each block at the corner crossings, once, outside CI
# Each signoff sim runs at most CROSSINGS_JOBS simulations at once and the calls run
# one after another. Their exit status is only logged, because a void run is caught
# as a failed entry by the summary, which fails the target.
CROSSINGS := build/crossings
CROSSINGS_JOBS ?= 3
CROSSINGS_SIM := signoff sim --samples 0 -j $(CROSSINGS_JOBS) --at pnp_beta=2,10
CROSSINGS_BENCHES := startup ctrl stab conv range s22

crossings:
	rm -rf $(CROSSINGS)
	mkdir -p $(CROSSINGS)/logs
	$(CROSSINGS_SIM) signoff/txmixer.toml $(CROSSINGS_BENCHES) --corner ss_cold \
		--out $(CROSSINGS)/ss_cold > $(CROSSINGS)/logs/ss_cold.log 2>&1; \
		echo "exit status $$?" >> $(CROSSINGS)/logs/ss_cold.log
	$(CROSSINGS_SIM) signoff/txmixer.toml $(CROSSINGS_BENCHES) --corner ff_hot --at vdd=1.08 \
		--out $(CROSSINGS)/ff_hot_low > $(CROSSINGS)/logs/ff_hot_low.log 2>&1; \
		echo "exit status $$?" >> $(CROSSINGS)/logs/ff_hot_low.log
	$(CROSSINGS_SIM) signoff/txmixer.toml $(CROSSINGS_BENCHES) --corner ss_cold --at temp=85 --at vdd=1.08 \
		--out $(CROSSINGS)/ss_hot_low > $(CROSSINGS)/logs/ss_hot_low.log 2>&1; \
		echo "exit status $$?" >> $(CROSSINGS)/logs/ss_hot_low.log
	$(CROSSINGS_SIM) benches/crossings.toml $(CROSSINGS_BENCHES) --corner ss_cold_bcs,ff_hot_low_wcs,ff_hot_wcs \
		--out $(CROSSINGS)/passives > $(CROSSINGS)/logs/passives.log 2>&1; \
		echo "exit status $$?" >> $(CROSSINGS)/logs/passives.log
	$(PYTHON) -m txmix.crossings $(CROSSINGS)

# LO leakage split among device groups, about 2.5 hours on 3 cores; rewrites doc/data/lo_split.csv
lo-split:
	$(PYTHON) -m txmix.lo_split

# LO leakage budget from doc/data/lo_split.csv
budget:
	$(PYTHON) -m txmix.budget

# spread of sub_pnp's own mismatch draws over 400 seeds, a minute or two
pnp-draw:
	$(PYTHON) -m txmix.pnp_draw

clean:
	rm -rf build
