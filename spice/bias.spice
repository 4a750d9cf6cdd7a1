* bias: reference mirrors (fujara-rx)
* Plain mirrors, not an rppd-tracking (V/R) current: a V/R generator needs an amplifier whose
* input and output both sit about 0.3 V from a rail, and at ss_cold (1.14 V, VGS 0.52 V for
* 1 uA/um) neither an NMOS nor a PMOS pair keeps its tail and load saturated there. The CTLE holds its
* output CM with its own CMFB (doc/interfaces.md), so the mirrors only have to copy 100 uA well.
* Currents from vdd: 50 uA (MN1/MP0 branch) + 2 x 50 uA out + 80 uA to the four preamps = 230 uA,
* plus the bench's 100 uA into iref: 0.33 mA (<= 0.5 mA).
* NMOS L 2 um at 12.5 uA/um: the two NMOS see VDS 0.55-0.71 V (diode) against 0.42-0.77 V (MN1),
* and at ff a denser, longer device keeps that copy within 4 %; at 2.5 uA/um and L 2 um the
* copy was 9 % high at ff (doc/notes/clocking-bias-mirror.md).
* PMOS L 0.5 um at 2.5 uA/um (VSG 0.53 V tt, 0.59 V ss_cold from the bench; pmos gm/ID 16 at
* L 0.5 gives 0.84 uA/um at 0.44 V tt, sizing/tables/summary.md): an L 2 um PMOS needed VSG 0.89 V
* at ss and pushed MN1 into triode.
* Currents out (bench, consumer at 0.5-0.7 V): 48-51 uA ss_cold, 49-50 ss, 50-51 tt, 52-54 ff.
* Headroom ledger (ss_cold, vdd 1.14 V / ff, 1.26 V):
*   MN0 diode: iref = VGS = 0.64 V ss_cold (0.71 V ss) / 0.55 V ff; the bench's source keeps 0.43 V.
*   MN1 (50 uA): VDS = vdd - VSG(MP0) = 0.55 V ss_cold / 0.77 V ff against VDSAT about 0.15 V.
*   MP1, MP2 (out): VSD = vdd - V(consumer diode, at most 0.7 V) >= 0.44 V against VDSAT about
*     0.14 V (pmos_ss_cold.csv, L 0.5): 0.30 V spare.

.subckt bias iref ibfe ibctle ibpa vdd vss
XMN0 iref iref vss vss sg13_lv_nmos w=8u l=2u ng=8   ; diode, 100 uA: 12.5 uA/um
XMN1 pg   iref vss vss sg13_lv_nmos w=4u l=2u ng=4    ; 1:2 copy, 50 uA into the PMOS diode
XMP0 pg   pg   vdd vdd sg13_lv_pmos w=20u l=0.5u ng=10    ; PMOS diode, 50 uA: 2.5 uA/um
XMP1 ibfe   pg vdd vdd sg13_lv_pmos w=20u l=0.5u ng=10    ; 1:1 copy, 50 uA to rx_fe
XMP2 ibctle pg vdd vdd sg13_lv_pmos w=20u l=0.5u ng=10    ; 1:1 copy, 50 uA to the ctle
XMP3 ibpa   pg vdd vdd sg13_lv_pmos w=32u l=0.5u ng=16    ; 8:5, 80 uA: four preamp diodes of 20 uA
* gate filters: MIM caps hold each mirror gate to its own rail (supply and substrate noise
* reach both ends of VGS alike); 0.5 pF with the diode's 1/gm (1-2 kohm) is a pole near 200 MHz
XCN iref vss cap_cmim w=18u l=18u                      ; 1.5 fF/um2 x 324 um2 = 0.49 pF
XCP pg   vdd cap_cmim w=18u l=18u                      ; 0.49 pF
.ends bias
