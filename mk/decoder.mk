# ============================================================================
# decoder.mk  decoder and select driver bench runs
# ============================================================================

DECODER_CORNERS := ss ff fs

.PHONY: decoder-bench decoder-corners

decoder-bench:
	$(SIGNOFF) sim signoff/lobrf.toml decoder --corner $(CORNER)

decoder-corners:
	for corner in $(DECODER_CORNERS); do \
	  $(SIGNOFF) sim signoff/lobrf.toml decoder --corner $$corner || exit 1; \
	done
