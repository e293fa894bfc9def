# rivdiv

rivdiv is a regenerative (Miller) divide-by-two for the 2.4 GHz radio, on SKY130 at 1.8 V. It takes the 4.80 to 4.96 GHz VCO and hands a half-rate LO to the quadrature mixers' CML LO buffer at every corner. A test path divides the LO by a further 16 and counts it against a 50 MHz tester reference, so a production tester can see that the divider works without a microwave probe.

The VCO drives the switching quad of a Gilbert mixer through a CML input buffer. The mixer's output current goes into a shunt-feedback transimpedance stage (TIA) in the Cherry-Hooper manner, and two source followers drive the output. The loop returns from the followers to the mixer's transconductance pair through MIM capacitors, and the pair's gates are biased through high-poly resistors, because no follower output reaches the pair's gate level at 1.71 V, slow and cold. With no VCO input the quad is balanced, the loop has no gain and the output stays still.

```
 in_p/in_n (VCO through 50 ohm)
      |
 input_buffer --lo--> +---------------------- core -----------------------+
                      | quad of mixer --> tia --> follower --> out_p/out_n -+--> LO buffer (about 100 fF a side)
                      |   gm pair <-- MIM, high-poly bias <-- fb_p/fb_n     |
                      +-----------------------------------------------------+
 out_p/out_n --MIM--> prescaler (/16, CML) --> cml2cmos --> pre_clk --> rivdiv_test (SystemVerilog)
 bias: constant-gm reference with start-up, 3-bit trim on the TIA and followers, test_en on the test path
```

## Results

RESULTS_TABLE

## Set-up

On a fresh machine these two commands do all the set-up. The first simulates the divider at the typical corner, the second passes the tests:

```
make sim
make test
```

The project needs the sign-off command `signoff`, which is installed on the project's machines. It runs the benches at every corner and holds each figure to the specification. Only a last line of `SIGNOFF PASS` from `signoff run` is a sign-off; `SIGNOFF OPEN` means that every failure is on the pending list in `signoff/pending`.

Other targets:

| Target | What it does |
|---|---|
| `make build` | builds the test logic's d_cosim library with Verilator, from source, into build/ |
| `make divide` (also `sensitivity`, `quiet`, `tia_loop`, `testmode`, `headroom`) | one bench at one corner, `CORNER=tt` by default |
| `make trim` | the trim search at every corner; writes benches/trim_codes.spice and runs/trim.csv |
| `make signoff` | `signoff run` on every configuration in signoff/ |

`.ci/run` installs what it needs, runs `make test`, builds, runs `signoff run` on every configuration and prints the pending list.

## Files

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block |
| benches/ | ngspice testbenches, the shared drive, load and seed, and the recorded trim codes |
| rtl/ | the test logic, its co-simulation wrapper and its Icarus testbenches |
| tools/ | the divide measurement, the sensitivity and trim searches, the co-simulation build |
| tests/ | pytest tests of the measurement, own test inputs (cases/) and planted faults (faults/) |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the design review, the datasheet and short notes on design failures |
| runs/ | recorded sweeps and CI times |
