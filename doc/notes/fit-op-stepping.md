# fit: the slicer decks' operating point went through gmin stepping that always failed

**Seen.** The slicer and error-slicer step decks that model/fit.py writes (model/decks/slicer.sp,
slicer_err.sp: seven or eight latches behind their preamps, 6.3 ns each, nine and eight steps a
fit) found their operating point the same way every time: Newton from the start failed (the
latches), then dynamic gmin stepping failed, then true gmin stepping failed, then source stepping
converged. `rusage all` on slicer_step0 at tt: 1628 of its 3948 iterations were the operating
point, 18 of 48 s of analysis.

**Fix.** `.options gminsteps=0` in those two decks: when Newton fails, source stepping runs at
once. slicer_step0's operating point took 388 iterations, 4.3 s. Source stepping starts from zero
sources either way, so it reaches the state it reached before.

**Not everywhere.** The same option in every deck that fit.py writes (and in lane.py's header)
fitted the same figures at tt to the fifth digit as the lane bench's fit before it (`signoff sim
signoff/fujara_rx.toml model --corner tt`: fe_gain_1ghz_db -0.3757 against -0.3752, the slicers'
thresholds equal, fit_cpu_s 671 against 933, every row met; at ff every row met), but at ss_cold one of chain_ac's operating points failed by
source stepping alone, which gmin stepping had solved: the option stays in the two latch decks.
slicer_tr's own deck (79 operating points, 61 of them solved by gmin stepping) gained 4 % with it
at tt and keeps the default.
