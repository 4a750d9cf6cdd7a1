# rx_fe extracted: the sparse solver's transients took half an hour

**Failure.** Magic's extraction of the drawn front end lists every transistor finger as its own
device: 711 fingers (630 NMOS, 81 PMOS) and 314 coupling capacitors, against 53 devices in the
schematic. Every ngspice run here uses the sparse solver unless a deck asks for another ("Using
SPARSE 1.3 as Direct Linear Solver" in every log, though ngspice 45 is built with KLU). fe_ac,
whose two 100 ns compression transients take seconds on the schematic, took about 5 minutes at ss
and 29 minutes at ss_cold on the extracted block (`signoff sim signoff/rx_fe.toml fe_ac --corner
ss`, `signoff run signoff/rx_fe.toml`), and a lane corner would have taken longer still.

**Fix.** `.options klu` in fe_ac and in the lane bench's two transient decks (pulse and lane); its
t_d, threshold and .ac decks and the model's fit stay on the default solver. The same ss deck,
run by hand with `.options klu` added, took 128 s against more than 4 minutes with the default
solver side by side, and printed the same figures; `signoff run signoff/rx_fe.toml` then took 2 min
12 s for DRC, LVS, extraction and fe_ac at the four corners.

**A warning KLU prints.** With KLU, PSP's noise node (`#NOI`, which has no DC path) can make the
first factorisation singular ("singular matrix: check node n.xs.xn2e.nsg13_lv_pmos#NOI" in the lane
bench's threshold deck at tt, and at a demux PMOS in its .ac deck at ss); ngspice then completes the
operating point by gmin stepping. The lane bench's check lets that case through and fails on a
singular matrix at any other node.

**Not everywhere.** With `options = "klu"` for every bench, the ladder deck of the model's fit
printed "singular matrix" (node xlb.n0, which the fit treats as a failed run) and clk_timing stopped
at 39.7 ns on "Timestep too small"; slicer_tr ran and was faster (4.0 against about 6.5 minutes at
tt). Those benches have no front end in them and keep the default solver.
