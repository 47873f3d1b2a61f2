Trimmed gain drifted because the trims followed the bias current
================================================================

With the codes found at 27 C and 1.8 V, the gain of 3 of 10 mismatch samples
moved more than 1.5 dB at -40 C or 85 C and 1.62 V or 1.98 V (worst 2.76 dB,
sample 4, ``trimmed_drift`` testbench at commit b93cb1e, schematic with the
extracted core). The same samples at the centre codes drifted 1.8 dB to
2.5 dB, so the offsets themselves move the gain over temperature, and the
trim cancels them only at 27 C.

A probe of the nominal chain at tt put 4 mV of threshold shift on one
cascode, and then on one input device, of the replica at -40 C, 27 C and
85 C. Their effect on the gain changed in the ratio 1.32 : 1 : 0.83 from
cold to hot at every x, close to 1/T, because a threshold offset is nearly
constant while ``V_a`` and ``V_b`` are PTAT. A code step of 100 of either
trim changed the gain only in the ratio 1.09 : 1 : 0.95, because the trim
currents are vbn units of the constant-gm bias and their voltage on
res_high_po rises with temperature.

Fix: the trims must give a voltage that does not move with temperature, as a
threshold offset does. Both DAC references are now copies of the generator's
reference current, ``vref``/4 over res_high_po in the ``vref`` V-to-I
converter, through a new port ``itrim`` of ``expgen`` (a quarter of
``I_ref``) and an NMOS mirror at the top level. A trim is then ``vref``
times a ratio of res_high_po units. Over the same 10 samples the worst drift
fell to 1.34 dB (sample 9), and sample 4 fell from 2.76 dB to 0.37 dB
(``trimmed_drift`` testbench at commit 3094755, schematic with the extracted
core).
