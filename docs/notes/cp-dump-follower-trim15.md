# Charge pump: a one-fin dump follower could not carry trim 15 at ss_hot

**What failed.** With the down side's dump follower at one fin (the size that put nc where the
charge at zero phase error was least at tt), an operating point at ss_hot, trim 15, both switches
off (the pump bench's static deck run outside signoff) put nc at 0.085 V, 20 mV above the down
mirror's drain (0.064 V): between pulses the down cascode was in triode, and the off switch, with
0.24 V across it, leaked 2.3 nA.

**Cause.** Trim 15 sends 27 uA through the follower at ss_hot; one nmos fin at 125 C, ss,
needs about 0.58 V of gate-source voltage for it, and the gate is at vdd = 0.665 V.

**Fix.** Two fins: nc at 0.205 V (mirror drain 0.100 V) at ss_hot, trim 15, and the leakage at
trim 6 is 12 pA there (bench pump, build/signoff/cp_pump). The up follower was widened with it
(12 fins) to keep the charge at zero error near zero at 0.325 V (note "Charge pump: the
steering pump's charge at zero phase error").
