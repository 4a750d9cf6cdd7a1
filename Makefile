# fujara-rx: make lane CORNER=tt|ss|ss_cold|ff, trim, eye, ami, layout, logic, test, sizing, channel.
# Every figure comes from the sign-off tool `signoff` (on this machine's PATH), which runs the benches.

CORNERS := tt ss ss_cold ff
CORNER  ?= tt
PY      := .venv/bin/python
LPY     := .venv-layout/bin/python
CONFIG  := signoff/fujara_rx.toml
SIGNOFF ?= signoff
SIM     := build/signoff/fujara_rx.sim

.PHONY: corner-ok venv lane test sizing channel eye-plot trim eye ami logic model-lib gds layout flow datasheet

# The Python environment the benches and tests use; made on first use.
$(PY):
	python3 -m venv .venv
	.venv/bin/pip install --quiet --disable-pip-version-check numpy scipy scikit-rf matplotlib pytest cocotb==2.1.0 pyibis-ami==10.1.0 gdstk==1.0.2

venv: $(PY)

# The layout's Python: the machine's Python with KLayout ($$PYTHON_EXE), gdstk beside it.
$(LPY):
	@test -x "$(PYTHON_EXE)" || { echo "make: PYTHON_EXE, a Python with the klayout module, is not set" >&2; exit 1; }
	$(PYTHON_EXE) -m venv --system-site-packages .venv-layout
	.venv-layout/bin/pip install --quiet --disable-pip-version-check gdstk==1.0.2

# PRBS7 through the bench transmitter, channel, pads and the whole transistor lane at one corner, with
# the codes the logic found on the model fitted at that corner. Prints the trained codes, the lane's
# figures and signoff's verdict on each lane row; exits non-zero while a row is unmet.
LANE_FIGS := boost|dlev|trim_e|trim_o|train_state|bits_sent|bits_compared|errors|eye_height_mv|max_one_mv|energy_pj|td_ps|tphase_ps|gain_1ghz_db|h0_mv|peak_offset_ps|threshold_e_mv|threshold_o_mv|model_eye_mv|ami_eye_error_pct|adapt_loss_pct
lane: corner-ok $(PY) model-lib
	@mkdir -p build/signoff
	@$(SIGNOFF) sim $(CONFIG) lane --corner $(CORNER) > $(SIM).lane.$(CORNER).txt 2>&1; rc=$$?; \
	  log=$(SIM).lane/spec/lane/$(CORNER)/command.log; \
	  if grep -qE '^bits_sent = ' $$log 2>/dev/null; then \
	    grep -E '^($(LANE_FIGS)) =' $$log; grep -E '^row ' $(SIM).lane.$(CORNER).txt; \
	  else cat $(SIM).lane.$(CORNER).txt; fi; \
	  exit $$rc

# The mismatch trim bench: 30 fixed-seed samples at tt, offsets before and after the RTL's calibration.
trim: $(PY)
	@mkdir -p build/signoff
	@$(SIGNOFF) sim $(CONFIG) trim --corner tt --samples 30 > $(SIM).trim.txt 2>&1; rc=$$?; \
	  grep -E '^(trim|row)' $(SIM).trim.txt; exit $$rc

# The model at CORNER: fitted to the blocks, trained by the RTL, its statistical eye and bathtub
# (docs/img/stateye_CORNER.png).
eye: corner-ok $(PY) model-lib
	@mkdir -p build/signoff docs/img
	@$(SIGNOFF) sim $(CONFIG) model --corner $(CORNER) > $(SIM).model.$(CORNER).txt 2>&1; rc=$$?; \
	  d=$(SIM).model/spec/model/$(CORNER); \
	  grep -E '^(boost|dlev|trim_e|trim_o|model_eye_mv|model_best_eye_mv|adapt_loss_pct|vmargin_1e12_mv|hmargin_1e12_ui|noise_mv|jitter_ps) =' $$d/command.log; \
	  grep -E '^row ' $(SIM).model.$(CORNER).txt; \
	  if [ -f $$d/stateye.png ]; then cp $$d/stateye.png docs/img/stateye_$(CORNER).png; \
	    echo "wrote docs/img/stateye_$(CORNER).png"; else echo "make eye: no stateye.png" >&2; rc=1; fi; \
	  exit $$rc

# The model's eye against the transistor lane's at CORNER, same codes, PRBS7 and sampling instant.
ami: corner-ok $(PY) model-lib
	@mkdir -p build/signoff
	@$(SIGNOFF) sim $(CONFIG) lane --corner $(CORNER) > $(SIM).lane.$(CORNER).txt 2>&1; rc=$$?; \
	  grep -E '^(boost|dlev|model_eye_mv|eye_height_mv|ami_eye_error_pct) =' $(SIM).lane/spec/lane/$(CORNER)/command.log; \
	  grep -E '^row ami_eye_error' $(SIM).lane.$(CORNER).txt; exit $$rc

# The logic's cocotb benches on Icarus.
logic: $(PY) model-lib
	$(PY) tb/run_logic.py

# The model's library (C++17, g++ -O2).
model-lib:
	$(MAKE) -s -C model

# The front end's GDS, build/gds/rx_fe.gds, from its layout script (never committed).
gds: $(LPY)
	$(LPY) layout/rx_fe.py

# rx_fe drawn, its DRC, LVS and extraction, and fe_ac on the extracted netlist at every corner;
# prints the checks, the front end's figures and the verdict, and redraws docs/img/rx_fe_layout.png.
FE_FIGS := bw_ghz|rl_db|zdiff_ohm|gain_db|gain_1ghz_db|peaking_db|headroom_mv|m1_min_ma|ibias_ma|compression_db|i_ma|ai_rg_ohm|ai_gm_ms|ai_f_ind_ghz|ai_f_pole_ghz
layout: gds $(PY)
	@mkdir -p build/signoff
	@$(SIGNOFF) run signoff/rx_fe.toml > build/signoff/rx_fe.run.txt 2>&1; rc=$$?; \
	  grep -E '^(PASS|FAIL|OPEN) +(drc|lvs|pex|spec|faults)|^row |^SIGNOFF' build/signoff/rx_fe.run.txt; \
	  for c in $(CORNERS); do f=build/signoff/rx_fe/spec/fe_ac/$$c; \
	    [ -f $$f/run.log ] && echo "$$c (extracted): `cat $$f/run.log $$f/post.log 2>/dev/null | grep -E '^($(FE_FIGS)) +=' | sed -E 's/ +at=.*//; s/ +=  */ = /' | tr '\n' ' '`"; done; \
	  $(LPY) layout/plot_rx_fe.py; exit $$rc

# The logic through the kit's stock OpenROAD flow (flow/run.py, results under build/flow/): prints the
# slack at the slow and fast Liberty, DRC errors, route violations, cells and area, and signoff's verdict
# on the flow rows; redraws docs/img/rx_logic_layout.png from the routed GDS.
FLOW_FIGS := setup_slack_ns|hold_slack_ns|setup_slack_slow_ns|setup_slack_fast_ns|hold_slack_slow_ns|hold_slack_fast_ns|drc_errors|route_violations|cells|cell_area_um2|die_area_um2|flow_cpu_min
flow: $(LPY)
	@mkdir -p build/signoff
	@$(SIGNOFF) sim $(CONFIG) flow > $(SIM).flow.txt 2>&1; rc=$$?; \
	  log=`ls $(SIM).flow/spec/flow/*/command.log 2>/dev/null | head -1`; \
	  if [ -n "$$log" ] && grep -qE '^setup_slack_ns = ' $$log; then \
	    grep -E '^($(FLOW_FIGS)) =' $$log; grep -E '^row ' $(SIM).flow.txt; \
	    $(LPY) flow/plot_layout.py || rc=1; \
	  else cat $(SIM).flow.txt; [ -n "$$log" ] && tail -20 $$log; rc=1; fi; \
	  exit $$rc

# The project's own tests, then both sign-off configurations (the drawn front end alone, and the
# lane), then the list of what is still open; fails if either configuration fails.
test: $(PY) model-lib gds
	$(PY) -m pytest -q tests
	@rc=0; signoff run signoff/rx_fe.toml || rc=1; signoff run $(CONFIG) || rc=1; \
	  echo "---- signoff/pending ----"; cat signoff/pending; exit $$rc

# Generated views, each from its generator.
sizing: $(PY)
	$(PY) sizing/sweep.py

channel: $(PY)
	$(PY) channel/stripline.py

# The eye plot of the last `make lane` run at CORNER.
eye-plot: $(PY)
	$(PY) benches/plot_eye.py $(SIM).lane/spec/lane/$(CORNER) docs/img/eye_$(CORNER).png

corner-ok:
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; \
	  *) echo "make: unknown corner '$(CORNER)'; the corners are: $(CORNERS)" >&2; exit 2;; esac

# Parts of the specification not built yet (each stands in signoff/pending).
datasheet:
	@echo "make $@: not built yet; see signoff/pending" >&2; exit 2
