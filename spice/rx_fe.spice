* rx_fe: front end, one lane, fully differential; outp follows padp
* sizes, currents and headroom: doc/notes/rx_fe-sizes.md
.subckt rx_fe padp padn outp outn ib vdd vss

* bias
* rhigh drop: vds near x
XRD0 ib nd0 vss rhigh w=0.5u l=1.6u
* ib diode, 25 uA/um
XMN0 nd0 ib vss vss sg13_lv_nmos w=2u l=0.2u ng=1
* copy into MP0
XMN1 nbp ib vss vss sg13_lv_nmos w=2u l=0.2u ng=1
* pmos diode, 5 uA/um
XMP0 nbp nbp vdd vdd sg13_lv_pmos w=10u l=0.35u ng=4
* 35 uA into M3R
XMP2 ng3 nbp vdd vdd sg13_lv_pmos w=6.2u l=0.35u ng=3
* 1/22 gain-half replica
XM3R ng3 ng3 nt3r vss sg13_lv_nmos w=2.5u l=0.13u ng=1
XRTR nt3r vss vss rppd w=0.5u l=8.2u
* booster diode, 16 uA/um
XMP4 nbb nbp vdd vdd sg13_lv_pmos w=12.5u l=0.35u ng=5
XMNB nbb nbb vss vss sg13_lv_nmos w=4u l=0.13u ng=2
* input-node replica: x near nxr
XMP1 nxr nbp vdd vdd sg13_lv_pmos w=10u l=0.35u ng=4
XRTOP vdd nrg vss rppd w=0.5u l=104u
* M1 at 35 uA/um
XM1R nrg nrg nxr vss sg13_lv_nmos w=0.35u l=0.13u ng=1
* MCS headroom, hot bcs
XRX nxr vss vss rppd w=0.5u l=11u

* positive half, padp -> outp
* 44 ohm, termination half
XRSP padp xp vss rppd w=10u l=1.42u
* input sink 127:1
XMCSP xp ib vss vss sg13_lv_nmos w=254u l=0.2u ng=127
* common gate, 35 uA/um
XM1P d1p g1p xp vss sg13_lv_nmos w=180u l=0.13u ng=18
* 33 ohm: h0 at ss_cold
XRDP vdd d1p vss rppd w=20u l=2.3u
* booster: c1 2 pf, r1 220 k
XC1P xp bgp cap_cmim w=36.5u l=36.5u
XR1P nbb bgp vss rppd w=0.5u l=423u
* booster 25:1, 16 uA/um
XMBP bdp bgp vss vss sg13_lv_nmos w=100u l=0.13u ng=50
* rb 420 ohm, 1.6 mA
XRBP vdd bdp vss rppd w=4u l=6u
* c2 5 pf onto M1's gate
XC2P bdp g1p cap_cmim w=57.7u l=57.7u
* r2 80 k from nrg
XR2P nrg g1p vss rppd w=0.5u l=154u
* gain half: c3 2 pf, r3 250 k
XC3P d1p g3p cap_cmim w=36.5u l=36.5u
XR3P ng3 g3p vss rppd w=0.5u l=480u
* 22:1 of M3R, gm/ID 12
XM3P d3p g3p s3p vss sg13_lv_nmos w=55u l=0.13u ng=22
* rt 200 ohm, ct zero 2.1 GHz
XRT3P s3p vss vss rppd w=2u l=1.27u
XCTP s3p vss cap_cmim w=16u l=16u
* rl 321 ohm: compression
XRLP map d3p vss rppd w=2u l=2.2u
* active inductor, wide and short
XMAP map gap vdd vdd sg13_lv_pmos w=60u l=0.13u ng=10
* rg 4.2 k, inductive
XRGP map gap vss rppd w=0.5u l=8u
* level shift, 30 uA
XMLP gap ib vss vss sg13_lv_nmos w=1.2u l=0.2u ng=1
* ca 96 fF: zero below 0.4 GHz
XCAP gap vdd cap_cmim w=8u l=8u
* rp 737 ohm: most of the dc
XRPP vdd map vss rppd w=2u l=5.4u
* follower: c4 2 pf, r4 250 k
XC4P d3p g4p cap_cmim w=36.5u l=36.5u
XR4P g4p vss vss rppd w=0.5u l=480u
* follower, 10 uA/um; p half drives outn
XMSP vss g4p outn outn sg13_lv_pmos w=90u l=0.13u ng=20
* 16:1 of MP0
XMP3P outn nbp vdd vdd sg13_lv_pmos w=160u l=0.35u ng=64

* negative half, padn -> outn, the same
XRSN padn xn vss rppd w=10u l=1.42u
XMCSN xn ib vss vss sg13_lv_nmos w=254u l=0.2u ng=127
XM1N d1n g1n xn vss sg13_lv_nmos w=180u l=0.13u ng=18
XRDN vdd d1n vss rppd w=20u l=2.3u
XC1N xn bgn cap_cmim w=36.5u l=36.5u
XR1N nbb bgn vss rppd w=0.5u l=423u
XMBN bdn bgn vss vss sg13_lv_nmos w=100u l=0.13u ng=50
XRBN vdd bdn vss rppd w=4u l=6u
XC2N bdn g1n cap_cmim w=57.7u l=57.7u
XR2N nrg g1n vss rppd w=0.5u l=154u
XC3N d1n g3n cap_cmim w=36.5u l=36.5u
XR3N ng3 g3n vss rppd w=0.5u l=480u
XM3N d3n g3n s3n vss sg13_lv_nmos w=55u l=0.13u ng=22
XRT3N s3n vss vss rppd w=2u l=1.27u
XCTN s3n vss cap_cmim w=16u l=16u
XRLN man d3n vss rppd w=2u l=2.2u
XMAN man gan vdd vdd sg13_lv_pmos w=60u l=0.13u ng=10
XRGN man gan vss rppd w=0.5u l=8u
XMLN gan ib vss vss sg13_lv_nmos w=1.2u l=0.2u ng=1
XCAN gan vdd cap_cmim w=8u l=8u
XRPN vdd man vss rppd w=2u l=5.4u
XC4N d3n g4n cap_cmim w=36.5u l=36.5u
XR4N g4n vss vss rppd w=0.5u l=480u
XMSN vss g4n outp outp sg13_lv_pmos w=90u l=0.13u ng=20
XMP3N outp nbp vdd vdd sg13_lv_pmos w=160u l=0.35u ng=64
.ends rx_fe
