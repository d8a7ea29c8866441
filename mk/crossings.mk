# Crossings, run once outside CI: each block's shortest bench at every corner that
# crossings/crossings.toml adds to the sign-off three, one signoff run a crossing, three
# crossings side by side with two simulations each, then doc/crossings.md (crossings/report.py) with every row, met or not.
#   make crossings
CROSSINGS := $(shell sed -n 's/^name = "\(.*\)"$$/\1/p' crossings/crossings.toml)
CROSSING_BENCHES := loop follower wakeup trim_step supply startup fb_gate schmitt
CROSSINGS_OUT ?= build/signoff/crossings
CROSSINGS_JOBS ?= 2
CROSSINGS_PARALLEL ?= 3

.PHONY: crossings
crossings: netlists logic
	@test -n "$(CROSSINGS)" || { echo "crossings/crossings.toml names no corner"; exit 1; }
	rm -rf $(CROSSINGS_OUT)
	@mkdir -p $(CROSSINGS_OUT)
	@{ echo "commit $$(git describe --always --dirty)"; echo "date $$(date -u '+%Y-%m-%d %H:%M UTC')"; } > $(CROSSINGS_OUT)/run.txt
	@status=0; printf '%s\n' $(CROSSINGS) | xargs -P $(CROSSINGS_PARALLEL) -I{} sh -c \
	  'echo "== crossing {}"; signoff sim crossings/crossings.toml $(CROSSING_BENCHES) --corner {} \
	    -j $(CROSSINGS_JOBS) --out $(CROSSINGS_OUT)/{} > $(CROSSINGS_OUT)/{}.log 2>&1' || status=1; \
	python3 crossings/report.py crossings/crossings.toml $(CROSSINGS_OUT) doc/crossings.md || status=1; \
	exit $$status
