# fujara-rx: make lane CORNER=tt|ss|ss_cold|ff, make test, make sizing, make channel.
# Every figure comes from the sign-off tool `signoff` (on this machine's PATH), which runs the benches.

CORNERS := tt ss ss_cold ff
CORNER  ?= tt
PY      := .venv/bin/python
CONFIG  := signoff/fujara_rx.toml
SIGNOFF ?= signoff
SIM     := build/signoff/fujara_rx.sim

.PHONY: venv lane test sizing channel eye-plot trim eye ami layout datasheet

# The Python environment the benches and tests use; made on first use.
$(PY):
	python3 -m venv .venv
	.venv/bin/pip install --quiet --disable-pip-version-check numpy scipy scikit-rf matplotlib pytest cocotb==2.1.0 pyibis-ami==10.1.0

venv: $(PY)

# PRBS7 through the bench transmitter, channel, pads and the whole transistor lane at one corner.
# Prints the lane's figures and signoff's verdict on each lane row; exits non-zero while a row is
# unmet or unmeasured (today: ami_eye_error, which waits for the model).
lane: $(PY)
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; \
	  *) echo "make lane: unknown corner '$(CORNER)'; the corners are: $(CORNERS)" >&2; exit 2;; esac
	@mkdir -p build/signoff
	@$(SIGNOFF) sim $(CONFIG) lane --corner $(CORNER) > $(SIM).lane.$(CORNER).txt 2>&1; rc=$$?; \
	  log=$(SIM).lane/spec/lane/$(CORNER)/command.log; \
	  if grep -qE '^bits_sent = ' $$log 2>/dev/null; then \
	    grep -E '^(bits_sent|bits_compared|errors|eye_height_mv|energy_pj|td_ps|tphase_ps|gain_1ghz_db|h0_mv|peak_offset_ps) =' $$log; \
	    grep -E '^row ' $(SIM).lane.$(CORNER).txt; \
	  else cat $(SIM).lane.$(CORNER).txt; fi; \
	  exit $$rc

# The project's own tests, then the whole sign-off, then the list of what is still open.
test: $(PY)
	$(PY) -m pytest -q tests
	signoff run $(CONFIG)
	@echo "---- signoff/pending ----"
	@cat signoff/pending

# Generated views, each from its generator.
sizing: $(PY)
	$(PY) sizing/sweep.py

channel: $(PY)
	$(PY) channel/stripline.py

# The eye plot of the last `make lane` run at CORNER.
eye-plot: $(PY)
	$(PY) benches/plot_eye.py $(SIM).lane/spec/lane/$(CORNER) docs/img/eye_$(CORNER).png

# Parts of the specification not built yet (each stands in signoff/pending).
trim eye ami layout datasheet:
	@echo "make $@: not built yet; see signoff/pending" >&2; exit 2
