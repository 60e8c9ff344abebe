# Output stage attempt: NMOS half at 1 um

The output stage's NMOS half was lengthened from 0.5 to 1 um at the same inversion level, and the whole driver
was run at the four locked corners. At ss, 1.62 V, 85 C the stage3_hd bench read HD2 -38.0 dBc and HD3 -44.4
dBc, the best HD3 of the sizings tried and still 4.6 dB short of the -49 dBc budget, with HD2 7 dB worse than
the kept sizing. The design notes (Output stage open-loop distortion) hold this run among the first four
sizings.
