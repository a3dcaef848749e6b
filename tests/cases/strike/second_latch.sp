second simulation of the latch threshold: one slice struck alone, an ALARM_LATCH on every OUT
{models}
.include {netlist}
.include {inv_mb}
.include {latch}

Vsupply supply 0 1.2
Vground ground 0 0
Vbias bias 0 0.8

* CLR high from the start, one 1 ns clock pulse inside it, CLR low 0.6 ns before the strike
Vclear clear 0 PWL(0 1.2 1.38n 1.2 1.4n 0)
Vclock clock 0 PWL(0 0 0.2n 0 0.22n 1.2 1.22n 1.2 1.24n 0)

{slices}

* Q(LET) = 21.735 fC per MeV cm2/mg, with peak scale Q / (100 ps - 10 ps)
Ihit {struck}_bp {struck}_y0 EXP(0 {peak} 2n 10p 2n 100p)

.control
tran 1p 5.2n 0 1p
meas tran q_before find v({struck}_q) at=1.99n
meas tran q_end find v({struck}_q) at=5.2n
meas tran out_peak max v({struck}_out)
meas tran out_end find v({struck}_out) at=5.2n
.endc
.end
