# ==============================================================================================
# powerup.mk  power-up in the forbidden rail order, recorded
# ==============================================================================================
DR6_OUT     ?= build/dr6_forbidden
DR6_RECORD  := runs/dr6_forbidden_order/last_run.txt
DR6_CORNERS := ss_cold,ff_hot

.PHONY: powerup-forbidden

# The forbidden order runs in a configuration of its own, since no row may stand on it, and one
# corner at a time (-j 1), as a whole-macro run holds 3-4 GB.
powerup-forbidden: build
	@mkdir -p $(DR6_OUT) $(dir $(DR6_RECORD))
	printf '%s\n' 'include = ["signoff/rinboostsram.toml"]' 'name = "rinboostsram"' \
	  '[[bench]]' 'name = "powerup_forbidden"' 'deck = "bench/powerup_forbidden.sp"' \
	  'post = "python3 bench/powerup_post.py tests/cases/powerup_staggered_accesses.csv"' \
	  'minutes = 45' > $(DR6_OUT)/cfg.toml
	set -o pipefail; { echo "date: $$(date -u '+%Y-%m-%d %H:%M UTC')"; \
	  echo "command: signoff sim -j 1 $(DR6_OUT)/cfg.toml powerup_forbidden --corner $(DR6_CORNERS)"; \
	  signoff sim -j 1 $(DR6_OUT)/cfg.toml powerup_forbidden --corner $(DR6_CORNERS) \
	    --out $(DR6_OUT)/sim 2>&1; } | tee $(DR6_RECORD)
