# ==============================================================================================
# pd_sweep.mk  PD rise and fall phase sweeps, recorded
# ==============================================================================================
# make pd-rise-sweep: PD rising over ten phases of a read and of a write (bench/pd_rise_*.sp) at
# ss_cold, sf_cold and ff_hot; record in runs/dr7_pd_phase_sweep/.
# make pd-fall-sweep: PD falling over ten phases of the clock (bench/pd_fall.sp) at ss_cold,
# sf_cold and ff_hot; record in runs/dr9_wake_phase_sweep/.
# Both run through a configuration of their own, as no row stands on a sweep. Every run is one
# `signoff sim` and one log, headed by its date, commit and command, and kept only once signoff
# has printed the run's line (figures or failure). A run lost on a shared machine (killed for
# memory or from outside) leaves no log, so running the target again runs only what is missing.
# The record is written from every log there is; the target fails when any run failed or is
# missing.

comma          := ,
space          := $() $()
PD_OUT         ?= build/pd_sweep
PD_JOBS        ?= 3
PD_CFG         := $(PD_OUT)/cfg.toml
PD_CORNERS     := ss_cold sf_cold ff_hot

PD_RISE_BENCHES := pd_rise_read pd_rise_write
PD_RISE_PHASES  := -2.5n -1.5n -0.5n 0.5n 1.5n 2.5n 3.5n 4.5n 5.5n 6.5n
PD_RISE_RECORD  := runs/dr7_pd_phase_sweep

PD_FALL_BENCHES := pd_fall
PD_FALL_PHASES  := 0.5n 1.5n 2.5n 3.5n 4.5n 5.5n 6.5n 7.5n 8.5n 9.5n
PD_FALL_RECORD  := runs/dr9_wake_phase_sweep

# one log a run: BENCH@CORNER@PHASE.log
pd_logs = $(foreach b,$(1),$(foreach c,$(PD_CORNERS),$(foreach p,$(2),$(PD_OUT)/logs/$(b)@$(c)@$(p).log)))
PD_RISE_LOGS := $(call pd_logs,$(PD_RISE_BENCHES),$(PD_RISE_PHASES))
PD_FALL_LOGS := $(call pd_logs,$(PD_FALL_BENCHES),$(PD_FALL_PHASES))
pd_list = $(subst $(space),$(comma),$(strip $(1)))

.PHONY: pd-rise-sweep pd-fall-sweep pd-rise-record pd-fall-record

$(PD_CFG): pd_sweep.mk
	@mkdir -p $(PD_OUT)/logs
	printf '%s\n' 'include = ["signoff/rinboostsram.toml"]' 'name = "pdsweep"' \
	  '[[bench]]' 'name = "pd_rise_read"' 'deck = "bench/pd_rise_read.sp"' \
	  'post = "python3 bench/pd_rise_post.py tests/cases/pd_rise_read_accesses.csv tests/cases/pd_rise_read_words.csv"' \
	  'minutes = 30' \
	  '[[bench]]' 'name = "pd_rise_write"' 'deck = "bench/pd_rise_write.sp"' \
	  'post = "python3 bench/pd_rise_post.py tests/cases/pd_rise_write_accesses.csv tests/cases/pd_rise_write_words.csv"' \
	  'minutes = 30' \
	  '[[bench]]' 'name = "pd_fall"' 'deck = "bench/pd_fall.sp"' \
	  'post = "python3 bench/pd_fall_post.py tests/cases/pd_fall_accesses.csv"' \
	  'minutes = 30' > $@

# signoff's exit status is not used: a run that fails still prints its line and is recorded
$(PD_OUT)/logs/%.log: | $(PD_CFG)
	@set -- $(subst @, ,$*); bench=$$1; corner=$$2; phase=$$3; \
	case $$bench in pd_fall) param=pd_fall_phase;; *) param=pd_rise_phase;; esac; \
	command="signoff sim -j 1 $(PD_CFG) $$bench --corner $$corner --at $$param=$$phase"; \
	{ echo "date: $$(date -u '+%Y-%m-%d %H:%M UTC')"; echo "commit: $$(git describe --always --dirty)"; \
	  echo "command: $$command"; $$command --out $(PD_OUT)/sim/$* 2>&1; } > $@.part; \
	grep -q "^$$bench $$corner $$param=$$phase: " $@.part && mv $@.part $@ && grep "^$$bench " $@

# $(PD_JOBS) whole-macro runs at a time, as each holds 3-4 GB
pd-rise-sweep: build
	-$(MAKE) --no-print-directory -k -j $(PD_JOBS) $(PD_RISE_LOGS)
	$(MAKE) --no-print-directory pd-rise-record

pd-fall-sweep: build
	-$(MAKE) --no-print-directory -k -j $(PD_JOBS) $(PD_FALL_LOGS)
	$(MAKE) --no-print-directory pd-fall-record

pd-rise-record:
	$(PYTHON) scripts/pd_sweep_record.py $(PD_RISE_RECORD) --sweep rise \
	  --benches $(call pd_list,$(PD_RISE_BENCHES)) --corners $(call pd_list,$(PD_CORNERS)) \
	  --phases=$(call pd_list,$(PD_RISE_PHASES)) --target "make pd-rise-sweep" $(PD_RISE_LOGS)

pd-fall-record:
	$(PYTHON) scripts/pd_sweep_record.py $(PD_FALL_RECORD) --sweep fall \
	  --benches $(call pd_list,$(PD_FALL_BENCHES)) --corners $(call pd_list,$(PD_CORNERS)) \
	  --phases=$(call pd_list,$(PD_FALL_PHASES)) --target "make pd-fall-sweep" $(PD_FALL_LOGS)
