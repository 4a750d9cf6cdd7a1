# fujara-rx, a 2 GBd receiver lane on IHP SG13G2. Every figure comes from the sign-off tool
# `signoff` (on this machine's PATH), which runs the benches; the README lists what each target prints.

CORNERS := tt ss ss_cold ff
CORNER  ?= tt
PY      := .venv/bin/python
LPY     := .venv-layout/bin/python
CONFIG  := signoff/fujara_rx.toml
SIGNOFF ?= signoff
SIM     := build/signoff/fujara_rx.sim

.PHONY: corner-ok venv lane test sizing channel eye-plot trim eye ami logic model-lib gds layout flow datasheet ibis tables

# the benches' and tests' Python, made on first use
$(PY):
	python3 -m venv .venv
	.venv/bin/pip install --quiet --disable-pip-version-check numpy scipy scikit-rf matplotlib pytest cocotb==2.1.0 pyibis-ami==10.1.0 gdstk==1.0.2

venv: $(PY)

# the layout's Python: $$PYTHON_EXE (with KLayout), gdstk beside it
$(LPY):
	@test -x "$(PYTHON_EXE)" || { echo "make: PYTHON_EXE, a Python with the klayout module, is not set" >&2; exit 1; }
	$(PYTHON_EXE) -m venv --system-site-packages .venv-layout
	.venv-layout/bin/pip install --quiet --disable-pip-version-check gdstk==1.0.2

# the whole transistor lane at one corner, with the codes the logic trained on the model
LANE_FIGS := boost|dlev|trim_e|trim_o|train_state|bits_sent|bits_compared|errors|eye_height_mv|max_one_mv|energy_pj|td_ps|tphase_ps|gain_1ghz_db|h0_mv|centre_offset_ps|eye_at_instant_pct|peak_offset_ps|threshold_e_mv|threshold_o_mv|latency_ps|model_eye_mv|model_eye_aligned_mv|ami_eye_error_pct|ami_eye_error_rule_pct|ami_eye_error_best_phase_pct|adapt_loss_pct|err_above_dlev_pct|model_err_above_dlev_pct|err_share_diff_pct|lane_err_thr_mv|model_err_thr_mv|lane_median_one_mv|model_median_one_mv
lane: corner-ok $(PY) model-lib gds
	@mkdir -p build/signoff
	@$(SIGNOFF) sim $(CONFIG) lane --corner $(CORNER) > $(SIM).lane.$(CORNER).txt 2>&1; rc=$$?; \
	  log=$(SIM).lane/spec/lane/$(CORNER)/command.log; \
	  if grep -qE '^bits_sent = ' $$log 2>/dev/null; then \
	    grep -E '^($(LANE_FIGS)) =' $$log; grep -E '^row ' $(SIM).lane.$(CORNER).txt; \
	  else cat $(SIM).lane.$(CORNER).txt; fi; \
	  exit $$rc

# slicer offsets before and after trim, 30 fixed-seed mismatch samples at tt
trim: $(PY)
	@mkdir -p build/signoff
	@$(SIGNOFF) sim $(CONFIG) trim --corner tt --samples 30 > $(SIM).trim.txt 2>&1; rc=$$?; \
	  grep -E '^(trim|row)' $(SIM).trim.txt; exit $$rc

# the model at CORNER, its statistical eye and bathtub (doc/img/stateye_CORNER.png)
eye: corner-ok $(PY) model-lib gds
	@mkdir -p build/signoff doc/img
	@$(SIGNOFF) sim $(CONFIG) model --corner $(CORNER) > $(SIM).model.$(CORNER).txt 2>&1; rc=$$?; \
	  d=$(SIM).model/spec/model/$(CORNER); \
	  grep -E '^(boost|dlev|trim_e|trim_o|model_eye_mv|model_eye_best_phase_mv|model_best_eye_mv|model_instant_ps|adapt_loss_pct|threshold_e_model_mv|threshold_o_model_mv|residual_offset_mv|vhalf_1e12_mv|vmargin_1e12_mv|hmargin_1e12_ui|noise_mv|jitter_ps) =' $$d/command.log; \
	  grep -E '^row ' $(SIM).model.$(CORNER).txt; \
	  if [ -f $$d/stateye.png ]; then cp $$d/stateye.png doc/img/stateye_$(CORNER).png; \
	    echo "wrote doc/img/stateye_$(CORNER).png"; else echo "make eye: no stateye.png" >&2; rc=1; fi; \
	  exit $$rc

# the model's eye against the transistor lane's at CORNER
ami: corner-ok $(PY) model-lib gds
	@mkdir -p build/signoff
	@$(SIGNOFF) sim $(CONFIG) lane --corner $(CORNER) > $(SIM).lane.$(CORNER).txt 2>&1; rc=$$?; \
	  grep -E '^(boost|dlev|latency_ps|model_instant_aligned_ps|model_eye_aligned_mv|eye_height_mv|ami_eye_error_pct|ami_eye_error_rule_pct|ami_eye_error_best_phase_pct) =' $(SIM).lane/spec/lane/$(CORNER)/command.log; \
	  grep -E '^row ami_eye_error' $(SIM).lane.$(CORNER).txt; exit $$rc

# the IBIS file from transistor sweeps at tt, ss, ff (typ, min, max; C_comp's columns by value), then judged at each
IBIS_FIGS := c_comp_ff|c_fresh_ff|ccomp_error_pct|gnd_clamp_fs_ma|power_clamp_fs_ma|iv_error_pct
ibis: $(PY) gds model-lib
	$(PY) ibis/make_ibis.py
	@rc=0; for c in tt ss ff; do \
	  $(SIGNOFF) sim $(CONFIG) ibis --corner $$c > $(SIM).ibis.$$c.txt 2>&1 || rc=1; \
	  echo "$$c: `grep -E '^($(IBIS_FIGS)) =' $(SIM).ibis/spec/ibis/$$c/command.log | tr '\n' ' '`"; \
	  grep -E '^row ' $(SIM).ibis.$$c.txt; done; exit $$rc

# the logic's cocotb benches on Icarus
logic: $(PY) model-lib
	$(PY) tb/run_logic.py

# the shipped model tables (model/tables/), from the model bench's fit at each lane corner
tables: $(PY) gds
	$(PY) model/tables/collect.py $(CORNERS)

# the model's library (C++17, g++ -O2), the shipped tables compiled in
model-lib:
	$(MAKE) -s -C model

# the front end's GDS, build/gds/rx_fe.gds (never committed)
gds: $(LPY)
	$(LPY) layout/rx_fe.py

# rx_fe's own sign-off run on its layout, and doc/img/rx_fe_layout.png
FE_FIGS := bw_ghz|rl_db|zdiff_ohm|gain_db|gain_1ghz_db|peaking_db|boost_1pa_10m|boost_1pa_1g|zx_gm1_10m|zx_gm1_1g|zout_1ghz_ohm|headroom_mv|m1_min_ma|ibias_ma|compression_db|i_ma|ai_rg_ohm|ai_gm_ms|ai_f_ind_ghz|ai_f_pole_ghz
layout: gds $(PY)
	@mkdir -p build/signoff
	@$(SIGNOFF) run signoff/rx_fe.toml > build/signoff/rx_fe.run.txt 2>&1; rc=$$?; \
	  grep -E '^(PASS|FAIL|OPEN) +(drc|lvs|pex|spec|faults)|^row |^SIGNOFF' build/signoff/rx_fe.run.txt; \
	  for c in $(CORNERS); do f=build/signoff/rx_fe/spec/fe_ac/$$c; \
	    [ -f $$f/run.log ] && echo "$$c (extracted): `cat $$f/run.log $$f/post.log 2>/dev/null | grep -E '^($(FE_FIGS)) +=' | sed -E 's/ +at=.*//; s/ +=  */ = /' | tr '\n' ' '`"; done; \
	  $(LPY) layout/plot_rx_fe.py; exit $$rc

# the logic through the kit's stock OpenROAD flow; redraws doc/img/rx_logic_layout.png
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

# the project's tests and both sign-off runs, then what is still open
test: $(PY) model-lib gds
	$(PY) -m pytest -q tests
	@rc=0; signoff run signoff/rx_fe.toml || rc=1; signoff run $(CONFIG) || rc=1; \
	  echo "---- signoff/pending ----"; cat signoff/pending; exit $$rc

# generated views, each from its generator
sizing: $(PY)
	$(PY) sizing/sweep.py

channel: $(PY)
	$(PY) channel/stripline.py

# the eye plot of the last `make lane` run at CORNER
eye-plot: $(PY)
	$(PY) benches/plot_eye.py $(SIM).lane/spec/lane/$(CORNER) doc/img/eye_$(CORNER).png

corner-ok:
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; \
	  *) echo "make: unknown corner '$(CORNER)'; the corners are: $(CORNERS)" >&2; exit 2;; esac

# doc/datasheet.md from the last sign-off runs (build/signoff/fujara_rx/, build/signoff/rx_fe/)
datasheet: $(PY)
	$(PY) doc/make_datasheet.py
