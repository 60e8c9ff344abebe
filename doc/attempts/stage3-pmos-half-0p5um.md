# Output stage attempt: PMOS half at 0.5 um

The output stage's PMOS half (pfet_01v8_lvt) was lengthened from 0.35 um at i_f 5 to 0.5 um at i_f 2, and the
whole driver was run at the four locked corners. At ss, 1.62 V, 85 C the stage3_hd bench read HD2 -30.9 dBc
and HD3 -42.4 dBc, against -45.0 and -40.8 dBc for the kept sizing, with the PMOS reference stack's margin
down to 109 mV at ss, 1.62 V, -40 C. HD2 was 14 dB worse, so the sizing was not kept. The design notes (Output
stage open-loop distortion) hold this run among the first four sizings.
