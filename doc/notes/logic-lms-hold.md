# Logic: SS-LMS stalled at ss_cold and adapt timed out

**Failure.** On the ss_cold parameter set (`tests/cases/params_ss_cold.txt`), training ended in
fault with cause adapt_timeout: dLev climbed from 0 to 41 in 2200 ckw and then never stepped
again, and boost stayed at 0 for the whole 65536 ckw.

**Cause.** Settling was counted in turns (a step that reverses the last one, or a push against an
end). dLev came up from below and stopped without reversing: the transmitted PRBS7 repeats every
127 bits and the noise at the slicer is 1.2 mV rms against ISI levels tens of mV apart, so at
code 41 the same samples land above and below dLev every period and the ±T vote counter swings
in a fixed cycle that never reaches ±32. With no dLev turn, the boost votes (gated on dLev's first
turn) never started.

**Fix.** A hold of H ckw without a step is also a turn (LMSCFG[31:16], reset 512, 0 turns it
off): balanced votes mean the code is where the loop wants it. With it, tt trains to boost 6,
dLev 18 and ss_cold to boost 5, dLev 26 (0 % adapt loss on the model's eyes, seeds 1 to 5), by
`python tb/train.py --params tests/cases/params_<corner>.txt --out DIR --seed S`.
