# Drawn core: design notes

OTA1 is drawn by `layout/core.py`, a klayout.db script that places the kit's own PCells (nmos, pmos, rsil, rppd, cmim, ntap1, ptap1) and draws every wire as a straight box.
The schematic in `circuit/ota1.spice` is unchanged. Its larger devices are split into unit devices of the same finger width and length, which LVS merges back into the schematic's devices.

```
KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/core.py
```

This writes `build/layout/ota1.gds` (another folder with `-rd out=FOLDER`). With `-rd picture=doc/ota1_layout.png` it also renders the picture in `doc/`.

## Floorplan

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

## Matched devices

| Pair | Units | Row pattern |
|---|---|---|
| xp1 (A), xp2 (B) | 8 of 20 um, ng = 4 | D A B T B A T A B T B A D |
| xn3 (A), xn4 (B) | 4 of 24 um, ng = 6 | D A B B A D |
| xn3c (A), xn4c (B) | 4 of 12 um, ng = 3 | D A B B A D |

D is a dummy of the same finger width and length with gate, source and drain on its row's supply (tail for the pair, AVSS for the loads), which LVS drops. T is a well tap. Each pattern is a palindrome, so both devices have their centroid at the row centre, and a linear gradient along or across the row leaves their ratio unchanged. The pair row needs its three inner taps because no point of a PMOS active area may lie more than 20 um from a well tie.

## Results

`signoff run signoff/ota1.toml` passes: zero DRC errors in the kit's KLayout deck, an LVS match, and the DC gain row on the extracted netlist. Magic extracts 1,038 fF of wiring capacitance in all, of which 71 fF is on OUTP, 68 fF on OUTN, 47 fF on n1p and 38 fF on n1n.

The OTA1 bench (`bench/ota1.sp`, loaded by the capacitor banks at codes 8 and 56, worse of the two) gives:

| Corner | Gain (dB), schematic / extracted | UGB (MHz), schematic / extracted | PM (deg), schematic / extracted |
|---|---|---|---|
| tt | 67.9 / 67.9 | 103.7 / 101.3 | 72.0 / 71.3 |
| slow_cold | 68.2 / 68.3 | 109.4 / 107.4 | 78.2 / 77.4 |
| fast_hot | 62.5 / 62.1 | 98.7 / 95.8 | 65.2 / 64.5 |

The side-by-side bench (`bench/ota1_pex.sh` with `bench/ota1_pex.sp`, a 4.7 pF cmim in place of each bank) gives `ugb_loss_pct` of 1.08 % at tt, 0.39 % at slow_cold and 1.97 % at fast_hot, against the 15 % of the specification's stretch row.

The extracted netlist holds every finger as its own device: 247 MOS (12 of them dummy fingers) and 802 capacitors, against 25 MOS in the schematic. The whole circuit would then run with 40 % more devices, and its benches cost in proportion. `gavia/fingers.py` therefore merges the fingers that share gate, bulk, length, width and their pair of source and drain nets into one device with `ng` fingers and the summed widths and junction areas, drops the dummies whose four terminals sit on one net, and sums parallel capacitors. The merged netlist (25 MOS) is the `extracted` netlist of OTA1 in `signoff/gavia.toml`, while `signoff/ota1.toml` judges Magic's own netlist.
The two are not identical in simulation, because the kit's model takes `ng` as a number of fingers of one device, while Magic's netlist has each finger as a device of its own. At tt the OTA1 bench (codes 8 and 60) reads 102.1 MHz and 73.3 degrees on the merged netlist and 101.3 MHz and 71.3 degrees on Magic's, and 96.8 MHz, 66.7 degrees against 95.8 MHz, 64.5 degrees at fast_hot. The difference is kept in mind where the margins are read.

## DRC and LVS failures met

### rppd segments too close
The common-mode sense resistors were first drawn at a segment pitch of 1.0 um. Their pSD, EXTBlock and SalBlock shapes then stood 0.14 to 0.3 um apart (pSD.b, EXTB.b, EXTB.c, Sal.b). The pitch is now 1.5 um.

### Well ties too far from the pair row
The input pair row had taps at its ends only, which left active areas about 40 um from a tie (LU.a), and one tap at its centre still left 21 um. It now has three inner taps, placed symmetrically so that the centroid holds. The output source rows have a tap at their centre as well.

### Notch at the dummies' gate bar
A dummy's gate bar spanned its gates only, and the outer source columns, extended up to the bar, left a 0.11 um notch in Metal1 (M1.b). The bar of a dummy now spans all its columns.

### Contacts off grid
Gate contacts spaced evenly along the poly bar landed off the 5 nm grid (cont_drw_Offgrid). Every drawn box is now snapped to the grid.

LVS matched at its first run.

## Testbench notes

### A deck cannot hold both OTAs
signoff drops a deck's own copy of a listed cell, including an `.include` of its schematic, so a wrapper around the schematic inside `bench/ota1_pex.sp` simulated the extracted OTA twice and read 0 % loss.
The bench is therefore a command. `bench/ota1_pex.sh` joins the corner's header, the configured (extracted) `ota1` and the schematic renamed to `ota1_schematic` in front of the deck, runs ngspice once, and prints nothing when ngspice reports an error or a failed measure.

### The analog configuration takes no other block
A row in `signoff/ota1.toml` from `bench/ota1.sp` fails, because that bench needs `capbank_n` and `bankdrive`, which have no layout. The row there is the extracted gain from the side-by-side bench, which uses kit devices only.
