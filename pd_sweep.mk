# ==============================================================================================
# pd_sweep.mk  PD rise and fall phase sweeps, recorded
# ==============================================================================================
# make pd-rise-sweep: PD rising over ten phases of a read and of a write (bench/pd_rise_*.sp) at
# ss_cold, sf_cold and ff_hot; record in runs/dr7_pd_phase_sweep/.
# make pd-fall-sweep: PD falling over ten phases of the clock (bench/pd_fall.sp) at ss_cold,
# sf_cold and ff_hot; record in runs/dr9_wake_phase_sweep/.
# Both run through a configuration of their own, as no row stands on a sweep, and write the
# record even when runs fail; the target then fails.

comma          := ,
PD_OUT         ?= build/pd_sweep
PD_JOBS        ?= 3
PD_CFG         := $(PD_OUT)/cfg.toml

PD_RISE_BENCHES := pd_rise_read,pd_rise_write
PD_RISE_CORNERS ?= ss_cold,sf_cold,ff_hot
PD_RISE_PHASES  ?= -2.5n,-1.5n,-0.5n,0.5n,1.5n,2.5n,3.5n,4.5n,5.5n,6.5n
PD_RISE_RECORD  := runs/dr7_pd_phase_sweep

PD_FALL_CORNERS ?= ss_cold,sf_cold,ff_hot
PD_FALL_PHASES  ?= 0.5n,1.5n,2.5n,3.5n,4.5n,5.5n,6.5n,7.5n,8.5n,9.5n
PD_FALL_RECORD  := runs/dr9_wake_phase_sweep

.PHONY: pd-rise-sweep pd-fall-sweep pd-sweep-config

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
pd-rise-sweep: build pd-sweep-config
	date="$$(date -u '+%Y-%m-%d %H:%M UTC')"; commit="$$(git describe --always --dirty)"; \
	command="signoff sim -j $(PD_JOBS) $(PD_CFG) $(subst $(comma), ,$(PD_RISE_BENCHES)) --corner $(PD_RISE_CORNERS) --at pd_rise_phase=$(PD_RISE_PHASES)"; \
	$$command --out $(PD_OUT)/rise 2>&1 | tee $(PD_OUT)/rise.log; \
	$(PYTHON) scripts/pd_sweep_record.py $(PD_OUT)/rise.log $(PD_RISE_RECORD) --sweep rise \
	  --benches $(PD_RISE_BENCHES) --corners $(PD_RISE_CORNERS) --phases=$(PD_RISE_PHASES) \
	  --date "$$date" --commit "$$commit" --command "make pd-rise-sweep: $$command"

pd-fall-sweep: build pd-sweep-config
	date="$$(date -u '+%Y-%m-%d %H:%M UTC')"; commit="$$(git describe --always --dirty)"; \
	command="signoff sim -j $(PD_JOBS) $(PD_CFG) pd_fall --corner $(PD_FALL_CORNERS) --at pd_fall_phase=$(PD_FALL_PHASES)"; \
	$$command --out $(PD_OUT)/fall 2>&1 | tee $(PD_OUT)/fall.log; \
	$(PYTHON) scripts/pd_sweep_record.py $(PD_OUT)/fall.log $(PD_FALL_RECORD) --sweep fall \
	  --benches pd_fall --corners $(PD_FALL_CORNERS) --phases=$(PD_FALL_PHASES) \
	  --date "$$date" --commit "$$commit" --command "make pd-fall-sweep: $$command"
