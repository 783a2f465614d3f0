# Pseudo-resistor bias

## Failure

The first pseudo-resistor bias gave a low-frequency corner of 4.5 Hz at tt but 112 Hz at fast and 70 C, from the scratch .ac of the amplifier alone. Two causes were found in turn.

## Cause

The lvt pfet at fast and 70 C carries more current at zero gate drive than its replica was given (10 pA), so the replica's diode sat at 0.5 mV of gate drive and the halves were set by leakage rather than by the replica. Separately, the bias line divided 1 uA down with W=0.42 L=20 copies of W=2 L=2 diodes. In weak inversion those ratios were off by up to 25 times, and in the ss corner the nfet at W=0.42 L=20 stops the run with a negative Pclm.

## Fix

The pseudo-resistors and their replicas are standard-VT pfets, and the replica is 32 units of W=0.5 L=20 against four such units in series for each half, so the ratio of 128 holds at every corner. The bias line below 25 nA divides by 8 or 10 at each stage with identical W=0.5 L=20 units and ends at 0.5 pA per replica. A replica of 16 units still gave 0.93 Tohm at fast, so it was doubled. The low-frequency corner is now 0.39 Hz at slow 1.5 V 0 C, 0.70 Hz at tt and 0.61 Hz at fast 1.95 V 70 C, which is about 2.3 to 4.1 Tohm for the whole path (scratch .ac of the amplifier alone at trim code 8, schematic).

Note that these figures come from plain ngspice runs without the sign-off command's start-up file (ngbehavior=hsa), which moves the operating point. The op bench under the sign-off command reads the output common mode 61 mV above VCM at tt and 74 mV above it at slow.

With the rebuilt common-mode loop the op bench reads 6.5, 7.1 and 116 Tohm for the path at tt, slow and fast (`signoff sim`, sign-off simulator settings). The fast figure is above the plan's 1 to 10 Tohm, and the crossings reach 514 Tohm at slow 1.95 V 70 C. No row is affected (f_low is 0.014 Hz at fast), but the time constant with Cf is then tens of seconds.
