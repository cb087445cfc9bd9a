# OTA sizing report

Written by `python -m rombic.sizing.ota` from the gm/Id tables of `make lut`; every figure here is a prediction of that run. The OTA netlist and its sign-off figures are in `doc/design.md`.

## The plain candidate

| Branch | Current (uA) |
|---|---|
| tail | 80 |
| cascode branch, each side | 45 |
| top source, each side | 85 (CMFB share 60) |
| CMFB sense tails | 40 |
| boosters | 0 |
| bias and IBIAS | 40 |

| Corner | Gain (dB) | UGF (MHz) | PM (deg) | Fold pole (MHz) | Rout (MOhm) | Output per side (V) |
|---|---|---|---|---|---|---|
| tt_cold | 60.2 | 95 | 75 | 364 | 1.12 | 0.30 to 1.23 |
| tt_room | 58.5 | 84 | 74 | 290 | 1.05 | 0.35 to 1.18 |
| tt_hot | 56.6 | 76 | 73 | 251 | 0.94 | 0.39 to 1.14 |
| ss_cold | 60.5 | 95 | 76 | 377 | 1.17 | 0.30 to 1.23 |
| ss_room | 58.9 | 84 | 74 | 297 | 1.10 | 0.35 to 1.18 |
| ss_hot | 57.1 | 76 | 74 | 257 | 1.00 | 0.39 to 1.14 |
| ff_cold | 59.8 | 95 | 75 | 349 | 1.08 | 0.30 to 1.22 |
| ff_room | 58.0 | 85 | 73 | 281 | 0.99 | 0.35 to 1.17 |
| ff_hot | 56.0 | 77 | 73 | 245 | 0.88 | 0.39 to 1.13 |
| sf_cold | 60.1 | 95 | 77 | 408 | 1.11 | 0.30 to 1.24 |
| sf_room | 58.7 | 85 | 75 | 320 | 1.06 | 0.35 to 1.19 |
| sf_hot | 57.0 | 76 | 75 | 276 | 0.98 | 0.39 to 1.15 |
| fs_cold | 60.2 | 95 | 73 | 313 | 1.12 | 0.30 to 1.21 |
| fs_room | 58.0 | 84 | 72 | 256 | 1.01 | 0.35 to 1.16 |
| fs_hot | 55.9 | 76 | 71 | 225 | 0.88 | 0.39 to 1.12 |

- Worst gain 55.9 dB (fs_hot), worst UGF 76 MHz (fs_hot), worst phase margin 71 degrees (fs_hot).
- Supply current at 1.8 V, tt, 27 C: 242 uA (limit 400 uA). With the tail ratio doubled: 319 uA.
- Worst-corner gain with both cascode lengths halved: 48.1 dB (fs_hot).
- Current efficiency UGF x C_L / I_total at ss_hot: 313 MHz pF/mA.
- Headroom at ss -40 C: output high +184 mV, output low +251 mV, input pair +161 mV.
- Sensor: 11 legs of 113 um, 1243 um or 9.17 MOhm per resistor at tt, with 2 um bridges. The worst-corner gain with its load, 55.9 dB (fs_hot), misses the budget of 63 dB plus 3 dB (66 dB).

## The boosted candidate

| Branch | Current (uA) |
|---|---|
| tail | 120 |
| cascode branch, each side | 70 |
| top source, each side | 130 (CMFB share 80) |
| CMFB sense tails | 40 |
| boosters | 10 |
| bias and IBIAS | 40 |

| Corner | Gain (dB) | UGF (MHz) | PM (deg) | Fold pole (MHz) | Rout (MOhm) | Output per side (V) |
|---|---|---|---|---|---|---|
| tt_cold | 73.9 | 133 | 80 | 747 | 4.02 | 0.30 to 1.24 |
| tt_room | 72.3 | 118 | 79 | 581 | 3.80 | 0.35 to 1.19 |
| tt_hot | 70.6 | 107 | 78 | 495 | 3.48 | 0.39 to 1.14 |
| ss_cold | 74.7 | 133 | 80 | 750 | 4.43 | 0.30 to 1.25 |
| ss_room | 73.1 | 117 | 79 | 585 | 4.19 | 0.35 to 1.19 |
| ss_hot | 71.3 | 106 | 78 | 498 | 3.79 | 0.39 to 1.15 |
| ff_cold | 72.9 | 134 | 80 | 738 | 3.57 | 0.30 to 1.24 |
| ff_room | 71.4 | 119 | 78 | 576 | 3.40 | 0.35 to 1.18 |
| ff_hot | 69.8 | 108 | 78 | 492 | 3.13 | 0.39 to 1.13 |
| sf_cold | 73.9 | 133 | 81 | 804 | 4.02 | 0.30 to 1.25 |
| sf_room | 72.3 | 118 | 79 | 627 | 3.81 | 0.35 to 1.20 |
| sf_hot | 70.7 | 108 | 79 | 533 | 3.49 | 0.39 to 1.15 |
| fs_cold | 73.9 | 133 | 79 | 670 | 4.02 | 0.30 to 1.23 |
| fs_room | 72.2 | 117 | 77 | 527 | 3.79 | 0.35 to 1.17 |
| fs_hot | 70.5 | 106 | 77 | 453 | 3.45 | 0.39 to 1.12 |

- Worst gain 69.8 dB (ff_hot), worst UGF 106 MHz (fs_hot), worst phase margin 77 degrees (fs_hot).
- Supply current at 1.8 V, tt, 27 C: 348 uA (limit 400 uA). With the tail ratio doubled: 465 uA.
- Worst-corner gain with both cascode lengths halved: 67.9 dB (ff_hot).
- Current efficiency UGF x C_L / I_total at ss_hot: 304 MHz pF/mA.
- Headroom at ss -40 C: output high +197 mV, output low +251 mV, input pair +139 mV.
- Sensor: 7 legs of 113 um, 791 um or 5.83 MOhm per resistor at tt, with 2 um bridges. The worst-corner gain with its load, 69.8 dB (ff_hot), keeps the budget of 66 dB plus 3 dB (69 dB).
- Note: pfet_01v8_lvt has no model under 0.35 um, so the top cascode is held at 0.35 um instead of 0.25 um.

## Choice

The boosted candidate is built. The plain one predicts ss_hot 57.1 dB, 76 MHz, 74 degrees, ff_hot 56.0 dB, 77 MHz, 73 degrees, against 60 dB, 50 MHz and 60 degrees. Both candidates are predicted with the resistors CMFB sensor, which the CMFB study in `doc/design.md` chose.

## Wiring budget

The layout may add this much wiring capacitance to each net. `make wiring-budget` hangs it on the schematic and runs the `ac` bench where the phase margin is least (`doc/design.md`). Each booster output also carries a 5 x 5 um MIM capacitor to VDD, which these predictions leave out.

| Net | Wiring (fF) |
|---|---|
| FP | 25 |
| FN | 25 |
| GCP | 5 |
| GCN | 5 |
| OUTP | 15 |
| OUTN | 15 |
| YAP | 3 |
| YBP | 3 |
| MBP | 3 |
| YAN | 3 |
| YBN | 3 |
| MBN | 3 |
