# Drawn core: design notes

OTA1, OTA2 and DAC1 are drawn by their own klayout.db scripts, `layout/ota1.py`, `layout/ota2.py` and `layout/dac1.py`, on the shared module `layout/common.py` (layers, primitives, device rows, resistor banks, cmim capacitors, the two OTAs' Miller network and track order, the picture writer). Each script places the kit's own PCells (nmos, pmos, rsil, rppd, cmim, ntap1, ptap1) and draws every wire as a straight box.
The larger devices are split into unit devices of the same finger width and length, which LVS merges back into the schematic's devices.

```
KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/ota1.py
```

This writes `build/layout/ota1.gds` (another folder with `-rd out=FOLDER`), and the other scripts write `build/layout/ota2.gds` and `build/layout/dac1.gds`. With `-rd pictures=doc` each also renders its picture in `doc/` (`make layout-pictures`).

## OTA1 floorplan

The cell is 90.6 um wide and 180.6 um high (16,359 um2, bounding box). Rows are stacked from the bottom up:

| Row | Devices | Finger width, length |
|---|---|---|
| resistor bank | xrb (30 segments of 47 um), xrb2 (18 of 47.61 um), xrsp and xrsn (6 of 48.335 um each) | rsil 1 um, rppd 0.5 um |
| nmos bias | xnbc, xnbx, xnb, xnct, xnc1, xnc2 | 4 um |
| first-stage loads | xn3, xn4 in centroid | 4 um, 1 um |
| first-stage cascodes | xn3c, xn4c in centroid, xnclamp | 4 um, 0.5 um |
| second stage | xn5c, xn5, xn6, xn6c | 7 um, 0.3 um |
| compensation | xrzp, xccp, xcsp, xcsn, xccn, xrzn | rsil 4 segments of 35 um, cmim 23 um and 8 um |
| input pair | xp1, xp2 in centroid, own well on tail | 5 um, 1.5 um |
| pmos under AVDD | xpc1, xptc, xpc2; xpb1, xpt, xpb2; xp7 and xp8 in two rows | 2 um and 4 um |

Each device row carries its source and drain nets on horizontal Metal2 stripes, over the active area while they fit and below it otherwise, and its gate nets on Metal2 stripes above a poly gate bar. Every net that leaves a row has one vertical Metal3 track, and Via2 is placed only where a track crosses a stripe of its own net. The p-side tracks are mirrored by the n-side tracks about the centre line. The cmim plates are reached on Metal4 lines (bottom plate through a Metal5 tab, top plate through a TopMetal1 tab and TopVia1). Every port is labelled on its Metal3 track.

Resistors are drawn as straight segments in series, with an even segment count so that both ends come out at the bottom. Each extra segment adds two contact resistances (about 9 Ohm for a 1 um rsil), so the segments are kept long (35 to 48 um) and the extracted resistors read about 2.7 % above the schematic's.

## OTA1 matched devices

| Pair | Units | Row pattern |
|---|---|---|
| xp1 (A), xp2 (B) | 8 of 20 um, ng = 4 | D A B T B A T A B T B A D |
| xn3 (A), xn4 (B) | 4 of 24 um, ng = 6 | D A B B A D |
| xn3c (A), xn4c (B) | 4 of 12 um, ng = 3 | D A B B A D |

D is a dummy of the same finger width and length with gate, source and drain on its row's supply (tail for the pair, AVSS for the loads), which LVS drops. T is a well tap. Each pattern is a palindrome, so both devices have their centroid at the row centre, and a linear gradient along or across the row leaves their ratio unchanged. The pair row needs its three inner taps because no point of a PMOS active area may lie more than 20 um from a well tie.

## OTA1 results

`signoff run signoff/ota1.toml` passes: zero DRC errors in the kit's KLayout deck, an LVS match, and the gain, bandwidth and phase-margin rows on Magic's netlist from the side-by-side bench (in the CI run of 7848a4f: 67.9, 68.3 and 62.1 dB, 154, 151 and 147 MHz, 73.0, 79.0 and 66.2 degrees at tt, slow_cold and fast_hot). Magic extracts 1,038 fF of wiring capacitance in all, of which 71 fF is on OUTP, 68 fF on OUTN, 47 fF on n1p and 38 fF on n1n.

The OTA1 bench (`bench/ota1.sp`, loaded by the capacitor banks at codes 8 and 56, worse of the two, on Magic's netlist) gave:

| Corner | Gain (dB), schematic / extracted | UGB (MHz), schematic / extracted | PM (deg), schematic / extracted |
|---|---|---|---|
| tt | 67.9 / 67.9 | 103.7 / 101.3 | 72.0 / 71.3 |
| slow_cold | 68.2 / 68.3 | 109.4 / 107.4 | 78.2 / 77.4 |
| fast_hot | 62.5 / 62.1 | 98.7 / 95.8 | 65.2 / 64.5 |

The side-by-side bench (`bench/ota_pex.sh ota1` with `bench/ota1_pex.sp`, a 4.7 pF cmim in place of each bank) gives `ugb_loss_pct` of 1.08 % at tt, 0.39 % at slow_cold and 1.97 % at fast_hot, against the 15 % of the specification's stretch row.

The extracted netlist holds every finger as its own device: 247 MOS (12 of them dummy fingers) and 802 capacitors, against 25 MOS in the schematic. The whole circuit would then run with 40 % more devices, and its benches cost in proportion. `gavia/fingers.py` therefore merges the fingers that share gate, bulk, length, width and their pair of source and drain nets into one device with `ng` fingers and the summed widths and junction areas, drops the dummies whose four terminals sit on one net, and sums parallel capacitors. The merged netlist (25 MOS) is the `extracted` netlist of OTA1 in `signoff/gavia.toml`, while `signoff/ota1.toml` judges Magic's own netlist.
The two are not identical in simulation, because the kit's model takes `ng` as a number of fingers of one device, while Magic's netlist has each finger as a device of its own. At tt the OTA1 bench (codes 8 and 60) reads 102.1 MHz and 73.3 degrees on the merged netlist and 101.3 MHz and 71.3 degrees on Magic's, and 96.8 MHz, 66.7 degrees against 95.8 MHz, 64.5 degrees at fast_hot. The difference is kept in mind where the margins are read.

## OTA1 DRC and LVS failures met

### rppd segments too close
The common-mode sense resistors were first drawn at a segment pitch of 1.0 um. Their pSD, EXTBlock and SalBlock shapes then stood 0.14 to 0.3 um apart (pSD.b, EXTB.b, EXTB.c, Sal.b). The pitch is now 1.5 um.

### Well ties too far from the pair row
The input pair row had taps at its ends only, which left active areas about 40 um from a tie (LU.a), and one tap at its centre still left 21 um. It now has three inner taps, placed symmetrically so that the centroid holds. The output source rows have a tap at their centre as well.

### Notch at the dummies' gate bar
A dummy's gate bar spanned its gates only, and the outer source columns, extended up to the bar, left a 0.11 um notch in Metal1 (M1.b). The bar of a dummy now spans all its columns.

### Contacts off grid
Gate contacts spaced evenly along the poly bar landed off the 5 nm grid (cont_drw_Offgrid). Every drawn box is now snapped to the grid.

LVS matched at its first run.

## OTA2 floorplan

OTA2 is drawn like OTA1, with the same row and track scheme, and is 93.0 um wide and 177.4 um high (16,496 um2, bounding box). Its input pair is NMOS and sits in the substrate, so only the PMOS rows at the top share one NWell on AVDD. Rows are stacked from the bottom up:

| Row | Devices | Finger width, length |
|---|---|---|
| resistor bank | xrsp (6 segments of 48.335 um), xrsc (30 of 47.665 um), xrsn (6 of 48.335 um) | rppd 0.5 um, rsil 1 um |
| nmos bias | xns, xnb, xnct in two halves of 8 fingers, xnc1 and xnc2 between them | 4 um |
| output sinks | xn8 and xn7, one half each, a tap between them | 4 um, 2 um |
| second stage | xn7c, the other halves of xn7 and xn8, xn8c | 4 um, 0.5 um and 2 um |
| tail | xnt in two halves of 17 fingers, xnclamp between them | 4 um, 1 um and 0.13 um |
| input pair | xn1, xn2 in centroid | 6 um, 3 um |
| compensation | xrzp, xccp, xcsp, xcsn, xccn, xrzn | rsil 6 segments of 41.665 um, cmim 23 um and 8 um |
| first-stage loads | xp3c, xp4c in centroid, xp3 and xp4 at the centre | 4 um, 1 um |
| second stage | xp5, xp6 in centroid | 4 um, 0.5 um |
| pmos bias | xpb, xpc1, xpc2, xpb2 | 4 um, 1 um |

The Miller network and the common-mode sense capacitors are drawn by the same function as OTA1's (`miller_network` in `layout/common.py`), with six segments in each nulling resistor. The vertical tracks are ordered as in OTA1, the p side mirrored by the n side about the centre line, with x7p, x7n, nsc, ns and nb in place of OTA1's cascode and bias nets.

## OTA2 matched devices

| Devices | Units | Row pattern |
|---|---|---|
| xn1 (A), xn2 (B) | 4 of 18 um, ng = 3 | D A B T B A D |
| xp3c (A), xp4c (B), xp3 (a), xp4 (b) | A and B 4 of 16 um, ng = 4, a and b one finger of 4 um | D A B T a b T B A D |
| xp5 (A), xp6 (B) | 8 of 16 um, ng = 4 | A B B A T A B B A |
| xn7 (A), xn8 (B) | 4 of 40 um, ng = 10 | B T A in the sink row, A B in the row above |

D is a dummy of the same finger width and length with every terminal on the row's supply. The pair's dummies are on AVSS, because the pair's bulk is the substrate, so that both LVS and `gavia/fingers.py` drop them. T is a tap. xp3 and xp4 are one finger each, so they cannot share a centroid without a split that the schematic does not have. They are placed side by side at the row's centre, mirrored, and carry 5 uA of the 85 uA load of each side. The load row's two inner taps keep every PMOS active area within 20 um of a well tie, and the pair row's substrate tap at its middle keeps every part of the NMOS active areas within 20 um of a substrate tie (LU.b; see the failure notes below).

Each ABBA row first put the outer device's stripe over the whole row and the inner device's over its middle half, and the stripe order put n1p between tail and n1n. Magic then read 53.6 fF on n1p against 44.0 fF on n1n, and 54.6 fF on OUTP against 49.5 fF on OUTN. `mos_row` therefore takes an order of the stripes and a set of matched nets whose stripes run over the same span. The pair row has its stripes in the order AVSS, an empty level, n1p, tail, n1n, the load row n1p, AVDD, n1n, and the PMOS second stage OUTP, AVDD, OUTN. The common-mode sense resistors lie on either side of xrsc, so that OUTP and OUTN run equal stripes to their tracks, and the clamp sits between the tail halves.

## OTA2 results

`signoff run signoff/ota2.toml` on d56e8ef passes: zero DRC errors in the kit's KLayout deck, an LVS match, and the gain, unity-gain and phase-margin rows on Magic's netlist from the side-by-side bench. Magic extracts 922 fF of wiring capacitance in all, of which 51.3 fF is on n1p, 50.1 fF on n1n, 52.5 fF on OUTP and 51.6 fF on OUTN. Its netlist has 207 MOS (8 of them dummy fingers) and 662 capacitors, and `gavia/fingers.py` merges it into the schematic's 23 MOS, which is OTA2's `extracted` netlist in `signoff/gavia.toml`.

The side-by-side bench (`bench/ota_pex.sh ota2` with `bench/ota2_pex.sp`) closes each OTA as in the second integrator at its nominal code: a 2 pF cmim in place of each bank, R2 of 207.2 um rsil from a 0.60 V source, 150 fF on each summing node and 90 fF on each output.

| Corner | Gain (dB), schematic / extracted | UGB (MHz), schematic / extracted | PM (deg), schematic / extracted | ugb_loss_pct |
|---|---|---|---|---|
| tt | 63.53 / 63.63 | 300.0 / 273.8 | 68.9 / 66.1 | 8.7 |
| slow_cold | 61.61 / 61.66 | 337.1 / 300.4 | 67.4 / 64.7 | 10.9 |
| fast_hot | 63.53 / 63.69 | 252.7 / 236.1 | 67.7 / 65.2 | 6.6 |

These unity-gain frequencies lie close to the nulling zero, so they follow the nulling resistor. The six segments of each rsil add five contact pairs, about 45 Ohm on 1.74 kOhm (2.6 %), and the schematic with 256.6 um in place of 250 um reads 324 MHz and 65.6 degrees at tt. Magic's netlist without its wiring capacitors reads 341 MHz and 68.8 degrees at tt, so the capacitance takes the extracted block from there to 274 MHz.

The OTA2 bench (`bench/ota2.sp`, loaded by the capacitor banks at codes 8 and 60, worse of the two), run by `signoff sim signoff/gavia.toml ota2` on d56e8ef, with the rest of the circuit as schematic:

| Corner | Gain (dB), schematic / merged / Magic's | UGB (MHz), schematic / merged / Magic's | PM (deg), schematic / merged / Magic's | CMFB PM (deg), schematic / merged / Magic's |
|---|---|---|---|---|
| tt | 63.53 / 63.63 / 63.63 | 154.9 / 156.8 / 152.9 | 68.5 / 68.5 / 67.2 | 64.2 / 65.9 / 65.1 |
| slow_cold | 61.61 / 61.66 / 61.66 | 163.3 / 166.4 / 161.3 | 72.7 / 72.4 / 71.1 | 71.3 / 72.7 / 71.8 |
| fast_hot | 63.53 / 63.69 / 63.69 | 118.3 / 118.6 / 116.4 | 65.6 / 65.8 / 64.6 | 60.0 / 61.4 / 60.6 |

Merged is the netlist that the whole-circuit benches use, and Magic's is the unmerged one from the same extraction. As with OTA1, the merged netlist reads a little faster than Magic's (2 to 5 MHz and 1.2 to 1.3 degrees), because the kit's model gives a device of several fingers less gate capacitance than the same fingers as separate devices.

The impulse bench at tt with CALEN low (`signoff sim signoff/gavia.toml impulse --corner tt --at calen_level=0` on d56e8ef), with OTA1, OTA2 and DAC1 extracted and merged, gives samples of 1.984, 2.974 and 3.963 against 2, 3 and 4, an error of 0.92 % of peak, against 0.91 % in the CI run of b998941 with OTA2 as schematic. No other whole-circuit bench has run on the drawn OTA2 yet.

## OTA2 DRC and LVS failures met

### Miller and sense capacitors too close
With six segments the nulling resistors are 2.6 um wider than OTA1's, and the Miller cmims beside them came within 0.4 um of the sense cmims (MIM.b, TM1.b). Their Metal5 bottom plates overlapped, so OUTP and OUTN were both shorted to cms, and LVS reported the ports OUTP and OUTN shorted. `miller_network` now places each Miller cmim 2.8 um from its resistor, as in OTA1, and the script draws OTA2 95 um wide where OTA1 is 92 um.

### Resistor segments shortened
The rsil segments were once shortened to cancel the contact resistance of the extra segments (46.41 um and 40.585 um). LVS compares the summed length of series resistors and reported xrsc at 1392.3 um against 1430 um and each nulling resistor at 243.51 um against 250 um. The segments are back at the schematic's lengths, and the extracted resistors read about 2.6 % above the schematic's, as OTA1's do.

### Substrate ties only at the pair row's ends
The kit's deck passes an active shape of which any part lies within 20 um of a tie (LU.b), so it passes an NMOS row with substrate taps only at its ends. Such a pair row leaves its inner units up to 26.0 um from a tie. The pair row has a tap at its middle (D A B T B A D), which keeps the pattern a palindrome and brings the worst distance to 14.75 um. The distances were measured point by point with a KLayout script that is not part of the project (a disc around each substrate tie, drawn as a 128-sided polygon, its radius searched to 0.02 um). The same measure finds no part of a P+ active area more than 20 um from a well tie in any of the four drawn blocks, and no part of an N+ active area more than 20 um from a substrate tie in OTA1, DAC1 or the comparator. The taps are placed by hand in each script; `mos_row` does not check the distance, because a row may rely on the ties of its neighbours (OTA2's tail row on the sink row's middle tap).

The kit's deck found nothing else, and LVS matched once the short was gone.

## DAC1 floorplan

DAC1 is 288.9 um by 276.4 um (79,861 um2, bounding box). On the left, from the top, lie the reference copy xref (five rows of nine 12 um by 18 um units), the source array, the cascode row (25 units of xndc and 12 of xnmc, 3 um by 4 um) and the sink array. To their right runs a spine of vertical Metal3 trunks, one for every shared net at a pitch of 1.6 um, with VBP on the left. Right of the spine are the driver and switch strip and xrb as eight straight rsil segments of 65 um.
Every unit is a one-finger PCell turned by 90 degrees. The units of a row share one poly sheet, contacted in the gaps between them, and every row has tie rails.

| Array | Units | Pattern |
|---|---|---|
| sources xpa0 to xpb2 (A0 to B2) and diode xpd (D) | 3 rows of 9, 12 um by 18 um (D 11.84 um), dummies at both ends | `D B2 A0 A2 D B1 A1 B0 D` / `D B1 B0 A0 D A1 B2 A2 D` / `D A1 A2 B0 D B2 B1 A0 D` |
| sinks xksp, xksn, xnm, xnd | 3 rows of 21, 3 um by 24 um, dummies at both ends | rows that are point images of each other, xnd at the centre |

Every source half has one unit in each row and its centroid in the centre column, and the six halves have the same second moment, so a linear gradient in either direction leaves their ratios unchanged.
Each DAC switch is four 1 um fingers side by side in the driver strip, each driver device two, and the strip of each cell is mirror-symmetric about its T inverter (the b half's drivers and switches on one side, the a half's on the other).
Every source node (dp) carries the same wire. Its drain stubs in the source array run the whole gate, its track in the driver strip runs on to the far end of cell 2's switches, AVSS shields lie below, between and above the six dp tracks, and every switch stub on a dp net runs down to the lowest dp track.

## DAC1 even-order error on the drawn block

The first drawing met DRC and LVS but missed the DAC1 even-order row on the extracted block: 11 of 48 samples outside +-0.2 % of a unit, worst +0.72 % at slow_cold, against -0.10 to +0.16 % on the schematic. Four layout attempts (switches grouped beside the spine, grounded shields and equal drain stubs, identical driver groups, compact mirrored drivers) moved the nominal error between -0.11 and +0.10 % without meeting the row. They had padded every switch source node (dp) to the same 628 um of wire, about 89 fF each.
These runs then located the cause, each on the merged extracted netlist (dac1_match bench):

| Run | Nominal even-order error, tt / slow_cold / fast_hot (% of a unit) | 16 samples at every corner |
|---|---|---|
| padded dp tracks, 1 um switches | | -0.48 to +0.43, 7 outside |
| dp tracks only from each unit to the spine (56 fF), 1 um switches | | slow_cold alone -0.34 to +0.35, 5 outside |
| schematic with 50 fF added on each dp node, 1, 2 and 4 um switches | | slow_cold alone +0.33, +0.19 and +0.16 at worst |
| short dp tracks, 4 um switches | 0.089 / 0.119 / 0.142 | -0.02 to +0.23, 5 outside |
| same, with the nand stacks turned over | 0.051 / 0.051 / 0.029 | -0.10 to +0.18, none outside |
| Magic's netlist, fingers not merged, same layout | 0.086 / 0.091 / 0.064 | -0.03 to +0.33, 3 outside |
| Magic's netlist, drivers of two fingers | 0.105 / 0.059 / 0.122 | -0.12 to +0.245, 3 outside |

Two effects were at work. The charge that a dp node's capacitance carries from one summing node to the other at each edge follows the switch's drain-source voltage and its mismatch, so four times the switch width makes the block far less sensitive to that wire. The remaining offset came from the keep-line drivers. The nand gate of the idle half had its W input next to the output, so when W rose its floating stack node shared charge with the keep line and dipped it, and the two halves' different wire loads turned that dip into an a/b difference. With W at the bottom of the stack the idle half's stack node is discharged on its own and the keep line stays put. Removing groups of capacitors from the extracted netlist (dp nodes, gate nets, summing nodes) had pointed there before the change was made.
The merged netlist is kinder than Magic's own. In the kit's model a device of four fingers has less gate capacitance than four separate one-finger devices (4.6 fF against 5.8 fF for the 4 um switch at tt), and the layout draws separate devices, so Magic's netlist is the one that judges the drawn block: the DAC1 even-order row sits in `signoff/dac1.toml`, on Magic's netlist, and it still misses there at three of 48 samples. Drivers of two fingers lowered the worst sample from +0.33 to +0.245 %. The remaining error has a mean of +0.04 to +0.08 % and a sigma of 0.063 to 0.084 % over the corners, against about 0.05 % on the schematic, so both the a/b asymmetry of the driver wiring and the mismatch of single-finger units would have to shrink.
The bench's own numerical error was measured later: changing TMAX from 100 ps to 99 ps moved samples by up to 0.019 % of a unit, and against reltol 1e-5 (and 1e-6 on eleven samples) the bench at reltol 1e-4 read 0.050 % low on average at slow_cold, 0.018 % high at fast_hot and within 0.02 % at tt. `signoff/dac1.toml` therefore runs at reltol 1e-5 with TMAX 500 ps, which is also a quarter cheaper. In its CI run (924ed63) the row reads -0.06 to +0.22, -0.06 to +0.29 and -0.05 to +0.18 % at tt, slow_cold and fast_hot, 2 of 48 samples outside, with a mean of +0.06 to +0.10 % and a sigma of 0.057 to 0.085 %.
The 4 um switches raised DAC1's charge per window by about 1.4 % at tt, so the diode xpd was widened from 108.45 um to 109.935 um (unit current 6.371 uA at tt on the schematic, against 6.372 before).

## DAC1 DRC and LVS failures met

- Metal1 gate pads of 0.29 um were under the minimum area (M1.d); they are 0.32 um now.
- The pSD of the 1 um PMOS drivers at a pitch of 1.2 um broke pSD.b; one implant box now covers each PMOS run.
- A gate pad met a mirrored drain line, which the script's own check of touching nets caught before DRC; the pad goes on the side without a drain line.
- `via_stack` takes integer counts.

LVS matched at the first run. The planted fault `tests/faults/centroid_unit.patch` puts a2 where a1 belongs in the middle source row, so one unit of xpa1 is wired to xpa2's drain, and LVS reports xpa1 at W = 24 um and xpa2 at W = 48 um.

## Testbench notes

### A deck cannot hold both OTAs
signoff drops a deck's own copy of a listed cell, including an `.include` of its schematic, so a wrapper around the schematic inside `bench/ota1_pex.sp` simulated the extracted OTA twice and read 0 % loss.
The bench is therefore a command. `bench/ota_pex.sh CELL` joins the corner's header, the configured (extracted) cell and its schematic renamed to `CELL_schematic` in front of `bench/CELL_pex.sp`, runs ngspice once, and prints nothing when ngspice reports an error or a failed measure. The same script serves OTA1 and OTA2. For OTA1 it writes the same deck as the former `bench/ota1_pex.sh`, and `signoff run signoff/ota1.toml` on d56e8ef gave the same figures as the CI run of 7848a4f to the last printed digit.

### The analog configuration takes no other block
A row in `signoff/ota1.toml` from `bench/ota1.sp` fails, because that bench needs `capbank_n` and `bankdrive`, which have no layout. The row there is the extracted gain from the side-by-side bench, which uses kit devices only.

## DAC1 switching nodes with equal wire
Once the switches were 4 um wide, the drawn DAC1 still read an even-order mean of +0.06 to +0.10 % of a unit, while operating points of its four levels showed little systematic error. The charge moved at the window edges was suspected, so every cell and half was drawn to see the same capacitance on its switching nodes. `python3 -m gavia.node_caps build/extracted/dac1.spice` sums every capacitor of Magic's netlist that touches each node:

| Wiring capacitance (fF), Magic's netlist | cell 0 a | cell 0 b | cell 1 a | cell 1 b | cell 2 a | cell 2 b | spread |
|---|---|---|---|---|---|---|---|
| dp, before (2eb5569) | 64.27 | 63.45 | 67.35 | 67.41 | 71.28 | 69.99 | 7.84 |
| dp, reference copy drawn (c64c507) | 64.49 | 63.97 | 67.87 | 67.94 | 71.82 | 70.49 | 7.85 |
| dp, after (5b54ce0) | 100.33 | 101.11 | 101.10 | 101.39 | 101.37 | 101.36 | 1.05 |
| keep, before and after | 10.18 | 8.79 | 10.18 | 8.78 | 10.12 | 8.78 | 1.40 |
| swap, before and after | 8.25 | 7.83 | 8.25 | 7.84 | 8.20 | 7.84 | 0.41 |

The keep and swap lines differ between halves a and b but not between cells. Because a cell's b half switches in a positive window and its a half in a negative one, that difference is common to all cells and lands in the offset. The dp nodes were the ones that grew from cell 0 to cell 2, with their track in the driver strip, and after the change they differ by 1 fF at most, at the cost of about 33 fF more on each.

| DAC1 even-order error (% of a unit), Magic's netlist | tt | slow_cold | fast_hot |
|---|---|---|---|
| DC, four operating points with the window held open, 16 samples, mean / sigma, before (2eb5569) | -0.023 / 0.059 | | |
| DC, same, after (5b54ce0) | +0.041 / 0.065 | | |
| transient (dac1_match), 16 samples, mean / sigma, before (CI run of 924ed63) | +0.06 to +0.10 / 0.057 to 0.085 over the corners | | |
| transient, reference copy drawn (c64c507) | +0.131 / 0.064 | +0.151 / 0.068 | +0.117 / 0.061 |
| transient, after (5b54ce0) | +0.109 / 0.063 | +0.130 / 0.069 | +0.089 / 0.061 |
| transient, after, range | -0.028 to +0.267 | -0.041 to +0.286 | -0.025 to +0.248 |

The DC figures come from an operating-point deck outside the project (the mismatch testbench's circuit with T and W held by sources), so the sample draws differ from the transient's, and between the two layouts too, because the extracted netlists list their devices in another order. With the copy drawn, the 16 samples at each corner put 5 of 48 outside +-0.2 % (worst +0.306 % at slow_cold), and with the equal dp wire 3 of 48 (worst +0.286 % at slow_cold). The row still misses.

| Cell errors, transient, 16 samples, mean (% of a unit), after (5b54ce0) | tt | slow_cold | fast_hot |
|---|---|---|---|
| cell 0 | +0.053 | +0.061 | +0.054 |
| cell 1 | +0.003 | +0.009 | -0.020 |
| cell 2 | -0.056 | -0.069 | -0.035 |
| worst of any cell | +0.166 | +0.178 | +0.166 |

The per-cell rows hold, with the largest cell error at +0.178 % against 0.3 %. The even-order error is cell 0's less cell 2's, and the systematic part falls steadily from cell 0 to cell 2 in every run, with almost the same figures before and after the dp nodes were made equal. Cells 0 and 1 have the same capacitance on their keep, swap, nand and T-inverter nets to within 0.05 fF and on their dp nodes to within 0.8 fF, yet their mean errors differ by 0.05 %. The order in which the testbench steps the cells (T0 in the second measured clock, T1 in the third, T2 in the fourth) was suspected next, but the run with each code held two clocks (below) moved the figure by only 0.012 % of a unit, so the sequence is not the cause either. The remaining systematic part was not traced further.

Checks made on the nominal sample at tt (even-order error 0.076 %, cells +0.040, -0.005 and -0.035 %) that did not move it:
- the dp-to-pg capacitors (13 fF on each dp node) taken out of the extracted netlist: 0.076 %.
- eight more clocks at code -3 before the sequence: 0.077 %.
- AVSS shields added between the two output tracks and between OUTP and the cells' local tracks in the driver strip: 0.091 %, so they were taken out again.


### Held codes in the mismatch bench
The bench steps the codes -3, -1, +1 and +3 one a clock, so three of the four levels are read in the clock in which a cell has just changed its line, and -3 is read in a clock after the same code. A charge that follows each change would then read as an even-order error of half its size. A copy of the bench that held each code for two clocks and read the second was run on Magic's netlist at tt (nominal devices, after the equal source-node wire): the held levels gave an even-order error of +0.088 % of a unit against +0.076 % from the bench as it stands, and the clocks right after a change differed from the held ones by 0.03 % of a unit at most. The systematic part is therefore a property of the levels and not of the sequence, and the bench was left as it is.

## Comparator

The comparator is drawn by `layout/comparator.py` (42.0 um by 99.1 um, 4,160 um2, bounding box). From the bottom up lie the preamplifier's rhigh loads and tails (two segments each), the signal pair and the threshold pair (each ABBA with dummies, 2 um fingers), the latch's input pair with the two halves of its tail switch inside the ABBA, the latch nmos (ABBA with dummies), the SR latch nmos, and in the well the SR latch pmos, the latch pmos (ABBA with dummies) and the precharge devices. The tail switch sits inside the input pair's row so that its CK gate stripe lies between the up and dn stripes; at the row's end it coupled 1.14 fF to up against 0.31 fF to dn and gave an offset of about -5 mV.
The stripe scheme leaves the halves' nodes unequal, and the latch's kick turns each fF of imbalance on xa and xb into about 4.5 mV of offset. Stubs on up (7.5 um) and xb (11 um) bring the comparator bench's offset on the extracted cell to +0.6 mV at tt.

`signoff run signoff/comparator.toml` passes on Magic's netlist: DRC, LVS, the delay row at 0.86, 1.43 and 0.67 ns (tt, slow_cold, fast_hot) and the offset row at -2.5 to +7.5 mV over 16 samples at tt. The merged netlist has 27 MOS, as the schematic.
With the merged cell in the whole-circuit benches the calibration search landed on code 31 at tt, because the drawn cell's gate and wiring on the plate moved it to 1.2 % under VREF at code 32. A replica of 1.195 pF gives codes 32, 23 and 35 (rccal bench, extracted comparator), and the circuit now has it; the CI run of 64aad9e still ran with 1.20 pF and code 31 at tt.
