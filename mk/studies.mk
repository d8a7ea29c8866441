# Design studies outside CI, on the schematic (studies/studies.toml); results go into
# doc/design-notes.md by hand, with the run named.
.PHONY: offset-terms
offset-terms: netlists logic
	@for c in tt ss_cold ff_hot; do \
	  signoff sim studies/studies.toml offset_terms --corner $$c --schematic \
	    --out build/signoff/offset_terms_$$c || exit 1; \
	done

# The trim at ss_cold and ff_hot, 10 seeds each, on the extracted core (studies/trim_corners.toml).
.PHONY: trim-corners
trim-corners: netlists logic layout
	signoff sim studies/trim_corners.toml trim --corner ss_cold,ff_hot --samples 10 -j 8 \
	  --out build/signoff/trim_corners

# Trim yield of 100,000 parts on the model at tt, ss_cold and ff_hot: the model bench at each
# corner, the trim bench's 40 seeds for the untrimmed sigma, the dac_units study's 40 seeds for
# the unit sigma (extracted core). The result goes into doc/datasheet.md with the run named.
.PHONY: yield
yield: netlists logic layout
	signoff sim signoff/sika_rail.toml model --corner tt,ss_cold,ff_hot -j 3 --out build/signoff/yield_model
	signoff sim signoff/sika_rail.toml trim --samples 40 -j 8 --out build/signoff/yield_trim
	signoff sim studies/studies.toml dac_units --corner tt --samples 40 -j 8 --out build/signoff/yield_units
	python3 model/population.py --model-runs build/signoff/yield_model/spec/model \
	  --trim-values build/signoff/yield_trim/spec/values.csv \
	  --units build/signoff/yield_units/spec/dac_units \
	  --run "make yield on $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD || echo ' with local changes'), $$(date -u +%F), extracted core" \
	  --datasheet doc/datasheet.md --plot doc/trim_yield.png
