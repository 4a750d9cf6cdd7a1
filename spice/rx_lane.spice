* rx_lane: the fujara-rx receiver slice, pads to nibbles. Wires the leaf blocks of spice/ (one file
* each) and carries the inter-block wires of a 300 x 200 um floorplan at 0.2 fF/um (architecture,
* section Blocks: wire loads). Not a listed cell: the lane bench includes it after the cells.
*
* Floorplan (um, left to right): rx_fe 0-90 | ctle 90-170 | preamps, slicers + ladder 170-230 | demux + div4
* 230-300; clkbuf and bias along the bottom edge (y 0-40). Wire lengths below are Manhattan
* distances between block ports on that plan.
*
* Each block has its own supply pin so that the bench measures each block's energy; the preamps
* share the slicers' (vdd_slc).
.subckt rx_lane padp padn ckp ckn iref cal b0 b1 b2
+ te0 te1 te2 te3 te4 to0 to1 to2 to3 to4 l0 l1 l2 l3 l4 l5
+ de0 de1 de2 de3 do0 do1 do2 do3 ee0 ee1 ee2 ee3 ckw
+ vdd_fe vdd_ctle vdd_slc vdd_dmx vdd_clk vdd_bias vss

* analog path
xfe   padp padn fep fen ibfe vdd_fe vss rx_fe
* rx_fe out -> ctle in: 40 um each side
cw_fep fep vss 8f
cw_fen fen vss 8f
xctle fep fen slp sln cal b0 b1 b2 ibctle vdd_ctle vss ctle
* ctle out -> three preamps: 100 um each side (the CTLE bench loads the same)
cw_slp slp vss 20f
cw_sln sln vss 20f

* preamps, slicers and threshold ladder
* one preamp in front of each slicer; the fourth carries the ladder's levels to slicer_err's
* reference pair, so that data and reference see the same gain (its threshold stays the ladder's)
xpae  slp  sln  pep pen tpe tne ibpa vdd_slc vss preamp
xpao  slp  sln  pop pon tpo tno ibpa vdd_slc vss preamp
xpar  slp  sln  prp prn slp sln ibpa vdd_slc vss preamp
xpal  refp refn plp pln refp refn ibpa vdd_slc vss preamp
* preamp -> its slicer: 10 um each side
cw_pep pep vss 2f
cw_pen pen vss 2f
cw_pop pop vss 2f
cw_pon pon vss 2f
cw_prp prp vss 2f
cw_prn prn vss 2f
cw_plp plp vss 2f
cw_pln pln vss 2f
xsle  pep pen ck0   ckw te0 te1 te2 te3 te4 tpe tne qe qeb vdd_slc vss slicer
xslo  pop pon ck180 ckw to0 to1 to2 to3 to4 tpo tno qo qob vdd_slc vss slicer
xsler prp prn plp pln ck0 qr qrb vdd_slc vss slicer_err
xlad  l0 l1 l2 l3 l4 l5 refp refn vdd_slc vss ref_ladder
* ladder -> error slicer: 30 um
cw_refp refp vss 6f
cw_refn refn vss 6f
* slicer q -> demux d: 60 um each
cw_qe qe vss 12f
cw_qo qo vss 12f
cw_qr qr vss 12f

* clocks: slicers sample on ck0 (E, error) and ck180 (O); demux shifts mid-window
xckb ckp ckn ck0 ck180 ck0d ck180d vdd_clk vss clkbuf
* clkbuf (bottom edge) -> slicers: 120 um; -> demuxes: 150 um; ck180 also to div4: +40 um
cw_ck0    ck0    vss 24f
cw_ck180  ck180  vss 32f
cw_ck0d   ck0d   vss 30f
cw_ck180d ck180d vss 30f
xdiv ck180 ckw vdd_dmx vss div4
* ckw to three demuxes and out to the logic: 200 um
cw_ckw ckw vss 40f

* demultiplexers: E and error shift on ck180d, O on ck0d; all words load on ckw falling
xdme qe ck180d ckw de0 de1 de2 de3 vdd_dmx vss demux4
xdmo qo ck0d   ckw do0 do1 do2 do3 vdd_dmx vss demux4
xdmr qr ck180d ckw ee0 ee1 ee2 ee3 vdd_dmx vss demux4

* bias: 100 uA reference mirrored to the front end, the CTLE and the preamps
xbias iref ibfe ibctle ibpa vdd_bias vss bias
* bias (bottom edge) -> rx_fe 150 um, -> ctle 120 um
cw_ibfe   ibfe   vss 30f
cw_ibctle ibctle vss 24f
* bias -> preamps: 160 um
cw_ibpa ibpa vss 32f
.ends rx_lane
