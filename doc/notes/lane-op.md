# Lane: operating point of the whole lane did not converge

Seen: with rx_fe in transistors behind the board stripline, ngspice's operating point failed
dynamic gmin stepping, true gmin stepping and source stepping, and fell back to a transient
operating point, which took over 6 minutes for the whole lane (2 s for rx_fe alone). The same
rx_fe converged at once in fe_ac, where an ideal source and 100 nF drive its pads.

Cause: the channel's nodes behind the board's 100 nF coupling capacitors (and the internal nodes of
its dielectric R-C branches) have no DC path but through rx_fe's low-impedance inputs, and the
stepping methods lose their way there.

Fix: `.options rshunt=1e12` in the lane decks: 1 Tohm from every node to ground (1 pA/V, against
6 mA of input bias per pad), which gives those nodes a DC path. The operating point then converges
without stepping.

## The singular-matrix check after the front end's wider fingers
Seen (`signoff sim signoff/fujara_rx.toml lane --corner ss`, the CTLE with PMOS Cs and the front
end drawn with 477 transistors): the pulse deck's operating point met a singular step at an rppd's
internal node in slicer O's trim string (xslo.xrh0) during dynamic gmin stepping, failed gmin and
source stepping, and ngspice found it by its transient op ("Transient op finished successfully");
the pulse then ran to its end. At ss_cold the same node was singular once and dynamic gmin stepping
completed. The bench's check accepted a singular matrix only at PSP's #NOI nodes and only before
"gmin stepping completed", so both runs failed. The same happened to cal_data's data run at tt
(sample 2: #NOI only, completed by source stepping).

Cause: a Newton step from the latches' unresolved state, not a node without a DC path
(rshunt gives every node one): each search found the operating point by one of ngspice's methods.

Fix (benches/lane.py, run_ngspice): a singular matrix fails the run unless a completed operating
point follows it (gmin stepping, source stepping or the transient op); one in the transient itself,
or one that nothing completes, still fails it, as do a short run and every other error.

## The fourth preamp on the ladder's levels
Seen (`signoff sim signoff/fujara_rx.toml lane --corner tt`, the first lane with the four preamps):
the pulse and PRBS decks' operating point failed dynamic gmin, true gmin and source stepping under
KLU and ngspice completed it by its transient op, which left rx_fe drawing 25.0 mA instead of
20.5 mA (the booster's coupled nodes not settled): the lane's energy read 17.7 pJ/bit. The same
deck without KLU, or without the preamp on refp and refn, converged by dynamic gmin stepping to
20.5 mA.

Cause: the preamp that carries the ladder's levels to slicer_err sits on refp and refn, nodes
whose only DC path is the ladder's tap switches; under KLU the stepping methods lost their way
there. A transient op is not a DC solution of nodes whose time constants exceed its run.

Fix (benches/lane.py, lane_deck): `.nodeset` of refp and refn at the ladder's levels for the dLev
code (vdd x (283 +- code)/400); the operating point then completes by source stepping at 20.5 mA.

## Both clocks low at the operating point
At ss_cold with boost 3, dLev 41 and trims 15 / 15 (a fit of the error slicer under the lane's
drive), the pulse run's operating point failed: KLU met a singular matrix in slicer O's trim string
(xlane.xslo.xrh0), and dynamic and true gmin stepping, source stepping and the transient op all
failed. The still clocks held ckn high, so slicer O sat in evaluation with its latch to resolve at
a balanced input. With ckn low as well (both slicers in precharge) the same deck's operating point
completes by dynamic gmin stepping. The pulse run now holds both clocks low, and the lane's running
clocks start both low, ckn following ckp's complement from ckp's first rise (benches/lane.py,
clock_sources); the first nanosecond lies long before the compared bits.
