* bias: reference mirrors (doc/notes/bias-mirrors.md); ledger at ss_cold / ff

.subckt bias iref ibfe ibctle ibpa vdd vss
XMN0 iref iref vss vss sg13_lv_nmos w=8u l=2u ng=8   ; diode, 12.5 uA/um; VGS 0.64 / 0.55 V
XMN1 pg   iref vss vss sg13_lv_nmos w=4u l=2u ng=4    ; 50 uA; VDS 0.55 / 0.77 V, VDSAT 0.15
XMP0 pg   pg   vdd vdd sg13_lv_pmos w=20u l=0.5u ng=10    ; PMOS diode, 2.5 uA/um
XMP1 ibfe   pg vdd vdd sg13_lv_pmos w=20u l=0.5u ng=10    ; 50 uA to rx_fe; VSD >= 0.44 V, VDSAT 0.14
XMP2 ibctle pg vdd vdd sg13_lv_pmos w=20u l=0.5u ng=10    ; 50 uA to the ctle; as MP1
XMP3 ibpa   pg vdd vdd sg13_lv_pmos w=32u l=0.5u ng=16    ; 80 uA to four preamps; as MP1
* gate filters: 0.49 pF, pole near 200 MHz
XCN iref vss cap_cmim w=18u l=18u
XCP pg   vdd cap_cmim w=18u l=18u
.ends bias
