Bias start flag read 0 at ss_cold
=================================

Once the trim search recorded code 0, the quiet bench printed bias_started 0
at ss_cold although vgm sat at 1.06 V, its replica level. The flag also asked
for more than 8 mA of supply current, and at code 0 at ss_cold the started
circuit draws 7.1 mA (the constant-gm reference runs 31% low there).

The current test now asks for more than 2 mA. An unstarted circuit draws
about 0.3 mA, so the flag still reads 0 with the planted start-up fault,
which the fault run in CI confirms.
