Test mode counted nothing at ss_cold
====================================

With the window opening 45 ns after test_en, test mode gave count 0 and pass
0 at ss_cold with 200 mV in, although the divider itself divided. The
prescaler's clock buffer swung only 20 mV, because its bias node (ib_pre)
was still rising: 0.24 V at 20 ns, 0.51 V at 60 ns and 0.64 V at 80 ns,
against about 0.78 V settled. The bias block's gated output carries only
34 uA at ss_cold (the constant-gm reference runs 31% low there), and it
charges the gates of every tail in the prescaler.

Starting 60 ns later still gave a count of 3, since the node was only at
0.735 V during that window and the clock buffer's swing was still growing
(0.71 V peak-to-peak against 0.88 V later). The node settles with a time
constant near 40 ns. The logic is now started at 143 ns, as a tester would
wait after test_en before it counts: window from 185 to 225 ns, done near
265 ns. The run was 275 ns instead of 150 ns. The test path's bias was later
made to settle in under 30 ns (prescaler-bias-settling.rst), and the window now
opens at 45 ns.
