Bias reference current moved with the supply
============================================

Symptom
-------

The first bias core was a plain beta multiplier: regular PMOS mirror at L = 1 um,
NMOS pair at L = 1 to 2 um, no cascodes. Its reference current rose by 3 to 5 %
as vdd went from 1.71 V to 1.89 V at tt.

Cause
-----

Two drains follow the supply. The Vsd of ``core_p1`` changes with vdd while its
diode partner does not, and the loop turns a mirror error into about twice that
error in current. The Vds of ``core_n2`` follows vdd as well, and enters about
once. Longer channels did not cure it, because the kit's devices keep a large
output conductance at long L (gds/Id of about 2.5 %/V for the LVT PMOS and
3.9 %/V for the NMOS, both at L = 4 um).

A PMOS cascode alone (LVT, self-biased through ``core_rc``) only brought the
figure down to 1.5 to 2 %. With the PMOS cascodes in the stack, ``core_n2`` was
left with less than 0.1 V and its drain still moved with vdd.

Fix
---

We moved the core mirror to LVT PMOS with self-biased cascodes and added an LVT
NMOS cascode, ``core_n2c``, whose gate is tied to ``nref``. It needs no extra
bias branch. It is made wide (80/0.5) so that ``core_n2`` keeps about 0.1 V at
every corner. The reference now moves by 0.3 to 0.6 % over 1.71 to 1.89 V at
all four corners.
