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
