The model's seed was twenty times too small
===========================================

The model asks for the growth that the divide bench needs, ln(100 mV / seed)
over the time from the seed to the window at 8 ns. Its first seed came from
the whole loop with no input, as the phasor at fout over the 1 ns of the
seed: 0.41 mV at 4.88 GHz, tt. That asked for 0.78/ns. The divide record at
7.6 GHz (tt, 200 mV, extracted) shows the mode at 5 to 10 mV around 1 ns,
growing at 0.83/ns, so the bench needs only about 0.4/ns there.

Two things were missing. With no input the quad is balanced and the input's
own start at 0 ns is not there, although in the bench it disturbs out at fout
as much as the seed current does. And a phasor over the whole seed averages
a random wave whose phase turns from one period to the next.

The seed is now taken from the loop opened at fb, with fb quiet, the input on
and the seed current at out, as the largest size at fout over one output
period up to the seed's end: 1.8 to 3.6 mV at 4.70 to 5.06 GHz. The mode also
grows while the seed is still being injected, and the model leaves that out,
so it still asks for a little more growth than the bench needs. At tt its
upper edge at 200 mV came out 0.4% below the transistors' (runs/model.md).
