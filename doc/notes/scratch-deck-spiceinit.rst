Scratch runs of a bench deck gave another bias point
====================================================

To find where the quiet bench spends its time, we reran the run.sp that
signoff writes for each run with ngspice in a scratch folder. At tt it read
vgm 1.0535 V and 10.844 mA, against 1.0821 V and 11.283 mA from signoff, and
the other corners were 25 to 30 mV low as well. The figure did not move with
the step cap (20 ns, 1 ns, 200 ps, 100 ps and 50 ps), so it was not a matter
of accuracy.

The scratch runs had no .spiceinit. signoff writes one into the spice folder
of its output, with ngbehavior=hsa (HSPICE compatibility) among other
settings. With that file copied into the scratch folder the scratch runs give
signoff's figures to five digits.

A scratch run of a bench deck must therefore sit beside a copy of signoff's
.spiceinit.
