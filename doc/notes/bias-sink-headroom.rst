Bias sink output low at the minimum supply
==========================================

Symptom
-------

At 1.71 V and tt, ``ib_mixp`` read 48.9 uA in the bench while the reference
gave 49.6 uA, a 1.3 % shortfall. The source outputs were within 0.2 %.

Cause
-----

The bench loads each sink with a diode-connected PMOS of 4/0.5, which needs
about 1.38 V at 50 uA. The port then sits at 0.33 V, well below the 0.71 V that
a receiving block presents at the low end of its range. The cascode
``mixp_nc`` ran out of room and pulled ``mixp_mid`` to 0.28 V, while the
reference device ``sink_n`` sat at 0.34 V.

Fix
---

``sink_r`` went from about 6 kohm to about 4 kohm, so the sink mirrors run at
about 0.2 V Vds under their cascodes. A DC sweep of the port now shows the sink
flat within 0.3 % from 0.4 V to 1.4 V, and the bench figure at 1.71 V is
0.8 % below the reference.

Note that a plain ngspice run of the same deck gave 45.8 uA here. Scratch runs
outside signoff need ``set ngbehavior=hsa`` in their ``.spiceinit``, as signoff
writes it, or the numbers do not match.
