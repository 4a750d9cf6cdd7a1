# AMI kit: it loaded only in the project's root, at tt, and took any value

**Seen.** The `.ibs`, `.ami` and `.so` copied alone into a folder and loaded from another through
pyibis-ami: AMI_Init failed with "cannot open parameter file 'tests/cases/params_tt.txt'". From the
project's root it ran, but only the tt table existed (typ, min and max only in the `.ibs`, and
nothing for ss_cold), and every value was taken: `boost 9` ran code 1, `boost -1` code 7,
`boost abc` code 0, `bost 5` was ignored, `dlev 64` ran code 0, `adapt maybe` ran as False.
`trim_e` and `trim_o` were declared In and never read, and Ignore_Bits was 0 while adapt could be
True.

**Cause.** The `.ami` held a `params` path, relative to the simulator's folder, and AMI_Init read
the table from it. Values went through `atoi` and a bit mask, unknown names were skipped, and the
declared ranges lived only in model/ami.py. GetWave's data decisions had a threshold of 0, and
model/ami.py wrote Ignore_Bits 0 unless its own adapt default was True.

**Fix.**
- The fitted tables of tt, ss, ss_cold and ff are in model/tables/, copied by
  model/tables/collect.py from `signoff sim signoff/fujara_rx.toml model --corner C` (the run
  folder's `fujara_rx.params`), and model/Makefile compiles them into `libfujara_rx.so`. A
  `corner` parameter (tt, ss, ss_cold, ff; default tt) picks one. The `.ami` says that the `.ibs`
  columns typ, min and max are tt, ss and ff, and that ss_cold has no IBIS column. The project's
  benches point at their run's table through `table` (empty by default), and a table whose corner
  line is not `corner` fails.
- model/tables/ami_params.txt declares every parameter once. model/ami.py writes the `.ami` from
  it, and the library compiles it in and checks each value: an Integer must be whole and in its
  range, a Boolean True or False, a List value one of its list. A name not declared, a value given
  twice or a missing or garbled table also fails. AMI_Init then returns 0 and says why in msg, for
  example "fujara_rx: AMI_Init failed: boost = '9' is outside its range 0 .. 7".
- The trims set the thresholds of GetWave's even (E) and odd (O) decisions through the table's
  fitted bit weights, as in the lane model. AMI_Init's impulse is linear and does not change.
- Ignore_Bits is 32000 whatever adapt's default, since the user may set adapt. From boost 0 and
  dlev 0 on PRBS7 through each table's channel, the SS-LMS stayed within one code of where it
  ended after 21000 bits (tt), 21000 (ss), 28500 (ss_cold) and 19500 (ff). At ss_cold dlev climbs
  alone longest before its first turn lets boost move. 28500 is rounded up to 32000. On the tables
  of the front end with the booster at the data rate (`make tables`) it settles after 17000 (tt),
  16500 (ss), 20500 (ss_cold) and 13500 bits (ff) (`pytest tests/test_ami_kit.py -k ignore_bits`);
  32000 stays. On the tables with the preamp (`make tables`'s model bench runs, collected with
  `--run`) it settles after 19000 (tt), 15500 (ss), 23500 (ss_cold) and 14500 bits (ff); 32000 stays.
- GetWave's SS-LMS follows rtl/sslms.sv as the RTL now has it. Each ckw's vote sum is registered
  and enters two counts a code (votes still wanted up and down). A code steps when a registered
  count reaches 0, two ckw after the word whose votes decided it, and the word after that meets
  the new code. The votes of the next 4 ckw are then dropped, and a turn counts in the ckw after
  it. The two figures are named constants in model/ami.cpp (kStepLatencyCkw 2, kDroppedWords 4,
  the RTL's Drop). Before, a step came in the ckw of its votes and no vote was dropped. The
  RTL's input flops are outside the copy: its words are the slicers' own decisions. The copy is
  also reachable alone through the C API (`fujara_sslms_*`), so that it can be run against the RTL.

**Shown by.** `pytest -q tests/test_ami_kit.py`. It builds the library, copies the three files
into an empty folder and runs from another. It loads the `.ibs` with pyibis-ami's IBISModel and
the `.ami` with its parameter parser, then runs AMI_Init and GetWave through AMIModel at each
corner. It checks that each corner's compiled-in table gives what its committed file gives, and
that each bad value above fails with a message naming the parameter and the value. AMIModel drops
AMI_Init's return value, so a ctypes call with pyibis-ami's own parameter string reads the 0 and
the empty handle. The test also checks that the `.ami`'s ranges are those AMI_Init enforces, that
trim 31 leaves dlev at 0 where trim 16 lets it climb, and that Ignore_Bits covers the settling at
every corner. The settling figures above are what `pytest -q -s tests/test_ami_kit.py -k ignore_bits`
prints (no corner option: it runs all four tables). `test_lms_copy_follows_the_rtl` runs
rtl/sslms.sv under Icarus on 20000 ckw of random nibbles (three seeds; T 1, 3 and 5; H 0, 7 and
40), steps the copy on the same nibbles, and compares dlev and boost after every ckw. Against the
sslms.sv of 'rtl: ready for the flow' none of the 3 x 20000 ckw differs. A throwaway Icarus
bench of the same form under build/, not kept, ran 4 x 200000 ckw (T 1, 2, 3 and 5), with 13000
to 48000 code changes in each run, and found no difference either.
Against the earlier sslms.sv, which stepped in the ckw of its votes, the copy differs from the
third ckw on.

## The preamp in the kit (V2)
AMI_Init's impulse and GetWave now run through rx_fe, the CTLE at the boost code and the preamp.
The preamp is fitted with its DC gain divided out (doc/notes/fit-preamp.md), so the kit's levels
and thresholds stay the CTLE output's. A shipped table from before the preamp has no `pa_` keys.
The library reads it without a preamp, and AMI_Init's message says "no preamp (a table made
before it)". `test_shipped_tables_carry_the_preamp` fails until `make tables` has run.

The four tables fitted with the preamp (`signoff sim signoff/fujara_rx.toml model --corner C`)
were tried in a copy of the tree. The SS-LMS then settled after 17000 (tt), 21000 (ss), 24000
(ss_cold) and 15500 bits (ff) (`pytest -q -s tests/test_ami_kit.py -k ignore_bits`), so 32000
stays. `IGNORE_SETTLED` in model/ami.py follows the committed tables and becomes the ss_cold
figure that `make tables` leaves.
