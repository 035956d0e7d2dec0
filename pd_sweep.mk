# ==============================================================================================
# pd_sweep.mk  PD rise and fall phase sweeps, recorded
# ==============================================================================================
# make pd-rise-sweep: PD rising over ten phases of a read and of a write (bench/pd_rise_*.sp) at
# ss_cold, sf_cold and ff_hot; record in runs/dr7_pd_phase_sweep/.
# make pd-fall-sweep: PD falling over ten phases of the clock (bench/pd_fall.sp) at ss_cold,
# sf_cold and ff_hot; record in runs/dr9_wake_phase_sweep/.
# Both run through a configuration of their own, as no row stands on a sweep. Each corner is one
# `signoff sim` with its own log, headed by its date, commit and command; the record is then
# written from the logs of every corner, so a corner whose runs were lost (a run killed for
# memory on a shared machine) can be run again alone with PD_CORNERS=name. The target fails when
# any run in the record failed.

comma          := ,
PD_OUT         ?= build/pd_sweep
PD_JOBS        ?= 3
PD_CFG         := $(PD_OUT)/cfg.toml
PD_ALL_CORNERS := ss_cold,sf_cold,ff_hot
PD_CORNERS     ?= $(PD_ALL_CORNERS)

PD_RISE_BENCHES := pd_rise_read,pd_rise_write
PD_RISE_PHASES  := -2.5n,-1.5n,-0.5n,0.5n,1.5n,2.5n,3.5n,4.5n,5.5n,6.5n
PD_RISE_RECORD  := runs/dr7_pd_phase_sweep

PD_FALL_BENCHES := pd_fall
PD_FALL_PHASES  := 0.5n,1.5n,2.5n,3.5n,4.5n,5.5n,6.5n,7.5n,8.5n,9.5n
PD_FALL_RECORD  := runs/dr9_wake_phase_sweep

.PHONY: pd-rise-sweep pd-fall-sweep pd-rise-record pd-fall-record pd-sweep-config

pd-sweep-config:
	@mkdir -p $(PD_OUT)
	printf '%s\n' 'include = ["signoff/rinboostsram.toml"]' 'name = "rinboostsram"' \
	  '[[bench]]' 'name = "pd_rise_read"' 'deck = "bench/pd_rise_read.sp"' \
	  'post = "python3 bench/pd_rise_post.py tests/cases/pd_rise_read_accesses.csv tests/cases/pd_rise_read_words.csv"' \
	  'minutes = 30' \
	  '[[bench]]' 'name = "pd_rise_write"' 'deck = "bench/pd_rise_write.sp"' \
	  'post = "python3 bench/pd_rise_post.py tests/cases/pd_rise_write_accesses.csv tests/cases/pd_rise_write_words.csv"' \
	  'minutes = 30' \
	  '[[bench]]' 'name = "pd_fall"' 'deck = "bench/pd_fall.sp"' \
	  'post = "python3 bench/pd_fall_post.py tests/cases/pd_fall_accesses.csv"' \
	  'minutes = 30' > $(PD_CFG)

# $(PD_JOBS) whole-macro runs at a time, as each holds 3-4 GB
define pd_corners
	for corner in $(subst $(comma), ,$(PD_CORNERS)); do \
	  command="signoff sim -j $(PD_JOBS) $(PD_CFG) $(subst $(comma), ,$(2)) --corner $$corner --at $(1)=$(3)"; \
	  { echo "date: $$(date -u '+%Y-%m-%d %H:%M UTC')"; echo "commit: $$(git describe --always --dirty)"; \
	    echo "command: $$command"; $$command --out $(PD_OUT)/$(4)/$$corner 2>&1; } \
	    | tee $(PD_OUT)/$(4)_$$corner.log; \
	done
endef

pd-rise-sweep: build pd-sweep-config
	$(call pd_corners,pd_rise_phase,$(PD_RISE_BENCHES),$(PD_RISE_PHASES),rise)
	$(MAKE) --no-print-directory pd-rise-record

pd-fall-sweep: build pd-sweep-config
	$(call pd_corners,pd_fall_phase,$(PD_FALL_BENCHES),$(PD_FALL_PHASES),fall)
	$(MAKE) --no-print-directory pd-fall-record

pd-rise-record:
	$(PYTHON) scripts/pd_sweep_record.py $(PD_RISE_RECORD) --sweep rise \
	  --benches $(PD_RISE_BENCHES) --corners $(PD_ALL_CORNERS) --phases=$(PD_RISE_PHASES) \
	  --target "make pd-rise-sweep" $(foreach c,$(subst $(comma), ,$(PD_ALL_CORNERS)),$(PD_OUT)/rise_$(c).log)

pd-fall-record:
	$(PYTHON) scripts/pd_sweep_record.py $(PD_FALL_RECORD) --sweep fall \
	  --benches $(PD_FALL_BENCHES) --corners $(PD_ALL_CORNERS) --phases=$(PD_FALL_PHASES) \
	  --target "make pd-fall-sweep" $(foreach c,$(subst $(comma), ,$(PD_ALL_CORNERS)),$(PD_OUT)/fall_$(c).log)
