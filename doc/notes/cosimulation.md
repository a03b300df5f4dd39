# Design notes: cosimulation of the logic

The logic runs inside ngspice through d_cosim and Icarus. CLK20 is an XSPICE oscillator in the digital domain, the analog signals reach the logic through adc_bridge instances, and the phases leave it through dac_bridge instances.

## A bridged clock edge is seen twice
The production test first decoded sums of 77 and 320 and a code of 0 from SDO, because the shift index ran ahead. The shift clock then came from a PULSE source through the same adc_bridge as the other pins, and it was replaced by a digital source. The cause was thought to be a rejected time step.

The cause is the bridge's undefined band. An adc_bridge gives an unknown state for every input between in_low and in_high (0.45 and 0.55 of DVDD in the whole-circuit decks), d_cosim passes that state to Icarus as x, and a Verilog posedge includes 0 to x as well as x to 1. A rising edge with an accepted time point inside the band therefore clocks `always_ff @(posedge sclk)` twice. Whether a time point lands in the band depends on the step sizes around the edge, so the logic alone decoded correctly, and the whole circuit, with its many short steps, did not. Rejected steps play no part of their own, because d_cosim hands an input to the logic only after the step is accepted and drops the queued inputs that lie beyond a retried time. This is not a simulator fault, since both the bridge's unknown state and the edge rules are documented behaviour.

The smallest deck that shows it is `tests/cases/bridged_clock.sp` with the counter `tests/cases/bridged_clock_counter.sv`, compiled beside the deck with `iverilog -g2012 -o bridged_clock_counter bridged_clock_counter.sv`. Ten pulses of 100 ps edges cross an adc_bridge (in_low 0.54 V, in_high 0.66 V) into a counter that prints its posedge events and its true rises from 0 to 1. A diode clamp driven at 310 MHz beside it makes the solver reject steps. Each run took under 0.1 s.

| Run | Rejected steps | Edges through x | Posedge events | True rises |
|---|---|---|---|---|
| the deck as kept | 1,069 | 7 of 20 | 14 | 10 |
| the same with one threshold (in_low = in_high = 0.6 V) | 1,069 | 0 | 10 | 10 |
| the source alone into the bridge, 1 ns step | 0 | 0 | 10 | 10 |
| the source through 1 kOhm and 10 fF, 10 ps step, no clamp | 0 | 20 of 20 | 20 | 10 |

The last run has no rejected step and still counts every edge twice. A clock that enters the logic through a bridge therefore needs a bridge with a single threshold (in_low equal to in_high, for example 0.5 of DVDD). A digital source is no safe way round it, because a transient operating point consumes its events before t = 0 (see the integration notes), so the whole-circuit decks now use the single-threshold bridge. The inputs that the logic samples (the thermometer code, CAL, TEST, CALEN and RCTRIM) are not affected. A rising RST_N passes 0 to x to 1, which is no negedge, so it does not reset the logic again.

## Ports wider than 32 bits
The Icarus shim of d_cosim keeps each port's value in one 32-bit word with its unknown mask. A 33-bit output vector made ngspice stop progressing at the first time step, because the shim's output loop never ends on it. Every port of a cosimulated module must therefore stay within 32 bits, and the logic's wrapper has two output vectors.

## Bit order
d_cosim takes a vector most significant bit first, so the first node in the list is the top bit of the first port. A second output port follows the first in the node list. This was seen in a deck with a two-bit input and a three-bit output and in a run of the logic through its wrapper.
