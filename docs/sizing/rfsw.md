# Sizing of the RF switch (kind rfsw)

Written by `make sizing` (blocks/rfsw/sizing/size.tcl); every number below comes from an ngspice run of that script
(sg13_hv_nmos, L = 0.45 um, 5 um fingers, body on the substrate).

## 1. The device per um of W

| Corner | Ron x W [ohm um] | Coff / W, off, gate behind 10 kohm [fF/um] | Gate C / W, on [fF/um] |
|---|---|---|---|
| tt, 27 C, 3.3 V | 1413 | 0.096 | 2.319 |
| ss, res_wcs, 85 C, 3.0 V | 1928 | 0.094 | 2.224 |

Hand estimates (worst corner): insertion loss of the series device alone 20 log10(1 + Ron / 2 Z0), so
1.0 dB needs Ron <= 12.2 ohm, W >= 158 um; isolation of the series device alone 20 log10(1 / (2 w Coff Z0))
at 2.4 GHz is 34.0 dB for W = 140 um, far below 40 dB: the shunt device must add the rest, about
20 log10(Z0 / 2 Ron_shunt), so Ron_shunt of a few ohm (W of 150 um and more). Its off capacitance loads port 2 in
the through state: the two widths trade loss and |S11| against isolation, the sweep below decides.

## 2. Sweep of the two widths (hand netlist + the layout's wiring capacitance)

The interdigitated Metal2 S/D stripes of the layout add about 0.135 fF per um of series W (p1-p2) and 0.16 fF per um
of shunt W (p2-gnd), and the gate wiring 6 / 6 / 16 fF (gs to p1 / p2 / gnd): measured on the extractions of
W 150/120 and 140/220 um.  Without them the first candidate (150/120 um) met isolation on the hand netlist
(41.8 dB) and missed it after extraction (37.2 dB at ss/85 C): the reason they are in the sweep.

| Ws [um] | Wh [um] | IL 2.4 tt [dB] | IL 2.4 worst | IL 6 worst | Iso 2.4 tt [dB] | Iso 2.4 worst | Iso 6 worst | S11 worst [dB] | meets |
|---|---|---|---|---|---|---|---|---|---|
| 100 | 120 | 1.33 | 1.74 | 2.02 | 42.9 | 40.8 | 31.1 | -16.1 | - |
| 100 | 160 | 1.35 | 1.76 | 2.05 | 45.0 | 42.7 | 33.0 | -16.1 | - |
| 100 | 200 | 1.37 | 1.77 | 2.08 | 46.6 | 44.3 | 34.6 | -16.1 | - |
| 100 | 220 | 1.38 | 1.78 | 2.09 | 47.4 | 45.0 | 35.3 | -16.1 | - |
| 100 | 260 | 1.39 | 1.80 | 2.12 | 48.7 | 46.2 | 36.5 | -16.1 | - |
| 120 | 120 | 1.18 | 1.53 | 1.81 | 41.1 | 38.9 | 29.3 | -17.5 | - |
| 120 | 160 | 1.20 | 1.55 | 1.84 | 43.1 | 40.8 | 31.2 | -17.5 | - |
| 120 | 200 | 1.22 | 1.57 | 1.86 | 44.8 | 42.4 | 32.8 | -17.5 | - |
| 120 | 220 | 1.22 | 1.58 | 1.87 | 45.5 | 43.1 | 33.5 | -17.5 | - |
| 120 | 260 | 1.24 | 1.59 | 1.90 | 46.8 | 44.4 | 34.7 | -17.5 | - |
| 140 | 120 | 1.08 | 1.39 | 1.65 | 39.5 | 37.3 | 27.8 | -18.8 | - |
| 140 | 160 | 1.10 | 1.41 | 1.67 | 41.6 | 39.2 | 29.7 | -18.8 | - |
| 140 | 200 | 1.11 | 1.42 | 1.70 | 43.2 | 40.8 | 31.3 | -18.8 | - |
| 140 | 220 | 1.12 | 1.43 | 1.71 | 44.0 | 41.5 | 32.0 | -18.8 | yes |
| 140 | 260 | 1.14 | 1.45 | 1.74 | 45.3 | 42.8 | 33.3 | -18.4 | yes |
| 160 | 120 | 1.01 | 1.28 | 1.52 | 38.1 | 35.9 | 26.5 | -19.9 | - |
| 160 | 160 | 1.02 | 1.30 | 1.55 | 40.2 | 37.8 | 28.5 | -19.9 | - |
| 160 | 200 | 1.04 | 1.32 | 1.58 | 41.9 | 39.4 | 30.1 | -19.7 | - |
| 160 | 220 | 1.05 | 1.32 | 1.59 | 42.6 | 40.1 | 30.8 | -19.4 | - |
| 160 | 260 | 1.06 | 1.34 | 1.61 | 43.9 | 41.4 | 32.0 | -18.8 | - |

Targets at the worst corner: IL 2.4 GHz <= 1.5 dB on the hand netlist (the spec limit; the hand netlist's
pre-layout S/D estimate reads 0.2 dB above the extraction, 1.42 against 1.21 dB for 140/220 um: the margin),
isolation 2.4 GHz >= 41.5 dB (limit 40 dB plus 1.5 dB).  Chosen: the least total W that meets both:
**Ws = 140 um, Wh = 220 um** (variant sw1).  The hand netlist's |S11| is optimistic: the
extraction reads -13.0 dB at 6 GHz (ss/85 C) where this sweep reads -18.8 dB, and -13 to -14 dB for every candidate
extracted (120/200, 120/240, 150/200, 140/220 um): the port capacitance sets it, not the widths; the spec's |S11| row
says why -12 dB is the limit.

## 3. Gate resistor

The on gate capacitance of the series device is 325 fF (W = 140 um); its reactance at 1 GHz is 490 ohm.
r_gate = 10 kohm (rppd, 0.5 x 19.19 um) is more than 10 times that, so the gate follows the RF swing (the on
device keeps its Vgs, the off device is not turned on by the swing), and the gate RC is 3.2 ns: the
switching time (spec row tsw) is a few of these.  Shorting it (planted fault rgate_short, hand netlist) AC-grounds
the on gate: its capacitance lands on both ports and the 6 GHz loss rises from 1.35 to 2.63 dB (typical), which
the il6 row catches; the largest input off falls from 12.2-14.9 to 5.6-8.2 dBm and P1dB from 19.3-20.1 to
13.5-16.7 dBm, both still above their limits (5 / 10 dBm, blocks/rfsw/spec.tcl).

## 4. Decisions measured elsewhere

- Body on the substrate, not an isolated p-well through a resistor: the kit LVS cannot name the isolated well's
  tub terminal (IHP-Open-PDK issues 875/910, README); the tied body keeps every device checkable by the kit LVS.
  The cost is the off-state limit: the series device's drain junction and its turn-on set the largest input off.
- Gate contacts top and bottom: with the top contacts off, the kit generator draws its guard ring 0.22 um from
  the gates and the kit DRC flags pSD.j / pSD.j1 (space 0.30 / 0.40 um) on every finger (first layout, 112 markers).
- The benches set `.option rshunt=1e12`: Magic extracts each rppd's body poly as a node tied by capacitors only, and
  without a DC path ngspice's operating point put 27 nA into a control pin (the hand netlist: 2e-17 A).
