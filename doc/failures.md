# Design failures

Each design failure met while building mudlark-phase: what failed, its cause, its fix, and the run that showed it.


### loop filter in d_cosim: the top gain bits never reached Icarus
What failed: in the behavioural loop the loop filter's code went unknown on its second
update in the tracking gear, and the whole loop ran to a rail.
Cause: ivlng (Icarus under XSPICE d_cosim) passes at most 32 bits of a vector; the first
wrapper had a 34-bit input, so the top bit of the tracking KI exponent read z (an echo
module showed bit 32 reading 0 for a 33-bit vector).
Fix: the wrapper's input is 30 bits, with the four gain exponents as 3-bit fields offset
into each gear's useful range; the RTL keeps 4-bit registers.
Run: the behavioural loop's settling run at tt, hand run, and an echo deck of 8, 32 and
33 bits.

### loop deck: a bridge threshold equal to a PWL point made unknown clocks
What failed: the reference, whose VDD/2 crossings are PWL points (so that a time point
lies on them), read unknown in an adc_bridge whose in_low = in_high = VDD/2.
Cause: XSPICE adc_bridge gives an unknown for an input equal to its threshold.
Fix: thresholds a hair off any value that a source can hit exactly (VDD/2 + 1 uV for the
loop filter's inputs, VDD/2 - 1 uV for the behavioural detector's clock).
Run: the behavioural loop's settling run at tt, hand run.
