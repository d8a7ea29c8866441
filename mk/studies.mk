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
