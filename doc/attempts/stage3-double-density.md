# Output stage attempt: both halves at twice the density

Both halves of the output stage were run at twice their inversion density (half the width), and the whole
driver was run at the four locked corners. At ss, 1.62 V, 85 C the stage3_hd bench read HD2 -34.2 dBc and HD3
-36.1 dBc, worse on both, and the NMOS reference stack's margin fell to 43 mV at ss, 1.62 V, -40 C, under its
100 mV row. The design notes (Output stage open-loop distortion) hold this run among the first four sizings.
The kept sizing, after the middle stage's new GP source and the wider floating PMOS, reads -40.1 and -43.0 dBc
with the core extracted.
