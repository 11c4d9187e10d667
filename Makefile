# txmix: tests and sign-off
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: check test signoff sim crossings sweep gm-sweep lo-split budget pnp-draw clean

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

# Gain curve at nine control points on transistors, outside CI
# One signoff sim call for each case, one after another, each with at most SWEEP_JOBS
# simulations at once. A run took 11 to 15 minutes of one thread at tt on a busy
# machine, so the whole sweep (72 runs) takes about 9 hours at 2 jobs. SWEEP_CASES and
# SWEEP_BETAS narrow it, and the summary then expects only those runs.
SWEEP := build/sweep
SWEEP_JOBS ?= 2
SWEEP_CASES ?= tt ss_cold ff_hot ff_hot_low
SWEEP_BETAS ?= 2,10
SWEEP_CONTROLS := 0.2,0.25,0.3,0.35,0.4,0.45,0.5,0.55,0.6
SWEEP_SIM := signoff sim benches/sweep.toml sweep --samples 0 -j $(SWEEP_JOBS) \
	--at vctrl=$(SWEEP_CONTROLS) --at pnp_beta=$(SWEEP_BETAS)
# corner and --at values of each case, which must match txmix/sweep.py
SWEEP_tt := --corner tt
SWEEP_ss_cold := --corner ss_cold
SWEEP_ff_hot := --corner ff_hot
SWEEP_ff_hot_low := --corner ff_hot --at vdd=1.08

sweep:
	$(foreach case,$(SWEEP_CASES),$(if $(SWEEP_$(case)),,$(error unknown sweep case $(case))))
	rm -rf $(SWEEP)
	mkdir -p $(SWEEP)/logs
	$(foreach case,$(SWEEP_CASES),$(SWEEP_SIM) $(SWEEP_$(case)) --out $(SWEEP)/$(case) \
		> $(SWEEP)/logs/$(case).log 2>&1; echo "exit status $$?" >> $(SWEEP)/logs/$(case).log;)
	$(PYTHON) -m txmix.sweep $(SWEEP) --cases "$(SWEEP_CASES)" --betas $(SWEEP_BETAS)

# Small-signal companion of the sweep: Gm of the transconductor at the nine control
# points from operating points, at the corners and ff, 85 C, 1.08 V, beta 2 and 10;
# a few seconds a corner, outside CI
GMSWEEP := build/gmsweep
gm-sweep:
	signoff sim benches/sweep.toml gmsweep --samples 0 -j 3 --corner tt,ss_cold,ff_hot \
		--at pnp_beta=2,10 --out $(GMSWEEP)/corners
	signoff sim benches/sweep.toml gmsweep --samples 0 -j 2 --corner ff_hot --at vdd=1.08 \
		--at pnp_beta=2,10 --out $(GMSWEEP)/ff_hot_low
	$(PYTHON) -m txmix.gmsweep $(GMSWEEP)/corners
	$(PYTHON) -m txmix.gmsweep $(GMSWEEP)/ff_hot_low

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
