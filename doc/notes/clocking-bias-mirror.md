# bias: NMOS mirror copy 9 % high at ff

**Symptom.** With the reference diode and its 1:2 copy at L 2 um and 2.5 uA/um (40 um and 20 um
wide), the 50 uA outputs read 54.4 uA at ff (-40 C, 1.26 V), 51.6 uA at tt.

**Cause.** At ff and -40 C the 100 uA diode sits at VGS 0.37 V, near weak inversion, where the
drain current still depends on VDS: the diode has 0.37 V across it, the copy 0.62 V (vdd minus
the PMOS diode's VSG). Raising L alone did not help (L 1 um gave 54.6 uA).

**Fix.** Denser NMOS (8 um / 4 um at L 2 um, 12.5 uA/um, VGS 0.55 V at ff): the copy is 51.7 uA at
ff. The PMOS went to L 0.5 um at 2.5 uA/um: at L 2 um it needed VSG 0.89 V at ss and left the
NMOS copy 0.25 V, in triode (39 uA). Outputs now 48-54 uA over the corners and 0.5-0.7 V.
