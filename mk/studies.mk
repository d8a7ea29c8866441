# Design studies outside CI (studies/studies.toml); results go into doc/design-notes.md by hand,
# with the run named.

# The offset terms on the schematic and on the extracted core at three corners, then both
# compared: every term within 10 % of the schematic's, or the target fails.
.PHONY: offset-terms
offset-terms: netlists logic layout
	signoff sim studies/studies.toml offset_terms --corner tt,ss_cold,ff_hot --schematic -j 2 \
	  --out build/signoff/offset_terms_schematic
	signoff sim studies/studies.toml offset_terms --corner tt,ss_cold,ff_hot -j 2 \
	  --out build/signoff/offset_terms_extracted
	set -o pipefail; python3 benches/offset_terms.py compare \
	  --schematic build/signoff/offset_terms_schematic --extracted build/signoff/offset_terms_extracted \
	  --corners tt ss_cold ff_hot | tee build/signoff/offset_terms.md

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
