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
| tt_cold | 61.0 | 95 | 75 | 364 | 1.23 | 0.30 to 1.23 |
| tt_room | 59.2 | 84 | 74 | 290 | 1.15 | 0.35 to 1.18 |
| tt_hot | 57.3 | 76 | 73 | 251 | 1.02 | 0.39 to 1.14 |
| ss_cold | 61.2 | 95 | 76 | 377 | 1.27 | 0.30 to 1.23 |
| ss_room | 59.5 | 84 | 74 | 297 | 1.19 | 0.35 to 1.18 |
| ss_hot | 57.7 | 76 | 74 | 257 | 1.08 | 0.39 to 1.14 |
| ff_cold | 60.8 | 95 | 75 | 349 | 1.20 | 0.30 to 1.22 |
| ff_room | 58.9 | 85 | 73 | 281 | 1.09 | 0.35 to 1.17 |
| ff_hot | 56.8 | 77 | 73 | 245 | 0.96 | 0.39 to 1.13 |
| sf_cold | 60.9 | 95 | 77 | 408 | 1.21 | 0.30 to 1.24 |
| sf_room | 59.4 | 85 | 75 | 320 | 1.16 | 0.35 to 1.19 |
| sf_hot | 57.7 | 76 | 75 | 276 | 1.07 | 0.39 to 1.15 |
| fs_cold | 61.0 | 95 | 73 | 313 | 1.23 | 0.30 to 1.21 |
| fs_room | 58.8 | 84 | 72 | 256 | 1.09 | 0.35 to 1.16 |
| fs_hot | 56.5 | 76 | 71 | 225 | 0.94 | 0.39 to 1.12 |

- Worst gain 56.5 dB (fs_hot), worst UGF 76 MHz (fs_hot), worst phase margin 71 degrees (fs_hot).
- Supply current at 1.8 V, tt, 27 C: 242 uA (limit 400 uA). With the tail ratio doubled: 319 uA.
- Worst-corner gain with both cascode lengths halved: 48.3 dB (fs_hot).
- Current efficiency UGF x C_L / I_total at ss_hot: 313 MHz pF/mA.
- Headroom at ss -40 C: output high +184 mV, output low +251 mV, input pair +161 mV.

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
| tt_cold | 80.5 | 133 | 81 | 830 | 8.56 | 0.30 to 1.24 |
| tt_room | 78.3 | 118 | 80 | 643 | 7.61 | 0.35 to 1.19 |
| tt_hot | 75.8 | 107 | 79 | 547 | 6.36 | 0.39 to 1.14 |
| ss_cold | 80.8 | 133 | 81 | 835 | 8.93 | 0.30 to 1.25 |
| ss_room | 78.7 | 117 | 80 | 649 | 7.97 | 0.35 to 1.19 |
| ss_hot | 76.1 | 106 | 79 | 551 | 6.63 | 0.39 to 1.15 |
| ff_cold | 80.0 | 134 | 81 | 817 | 8.08 | 0.30 to 1.24 |
| ff_room | 77.9 | 119 | 79 | 635 | 7.23 | 0.35 to 1.18 |
| ff_hot | 75.5 | 108 | 79 | 542 | 6.09 | 0.39 to 1.13 |
| sf_cold | 80.4 | 133 | 82 | 903 | 8.52 | 0.30 to 1.25 |
| sf_room | 78.4 | 118 | 80 | 702 | 7.63 | 0.35 to 1.20 |
| sf_hot | 76.0 | 108 | 80 | 595 | 6.41 | 0.39 to 1.15 |
| fs_cold | 80.5 | 133 | 80 | 735 | 8.58 | 0.30 to 1.23 |
| fs_room | 78.2 | 117 | 79 | 577 | 7.55 | 0.35 to 1.17 |
| fs_hot | 75.7 | 106 | 78 | 495 | 6.28 | 0.39 to 1.12 |

- Worst gain 75.5 dB (ff_hot), worst UGF 106 MHz (fs_hot), worst phase margin 78 degrees (fs_hot).
- Supply current at 1.8 V, tt, 27 C: 348 uA (limit 400 uA). With the tail ratio doubled: 465 uA.
- Worst-corner gain with both cascode lengths halved: 71.8 dB (ff_hot).
- Current efficiency UGF x C_L / I_total at ss_hot: 304 MHz pF/mA.
- Headroom at ss -40 C: output high +197 mV, output low +251 mV, input pair +139 mV.
- Note: pfet_01v8_lvt has no model under 0.35 um, so the top cascode is held at 0.35 um instead of 0.25 um.

## Choice

The boosted candidate is built. The plain one predicts ss_hot 57.7 dB, 76 MHz, 74 degrees, ff_hot 56.8 dB, 77 MHz, 73 degrees, against 60 dB, 50 MHz and 60 degrees. Both candidates are predicted with the resistors CMFB sensor, which the CMFB study in `doc/design.md` chose.

## Wiring budget

The layout may add this much wiring capacitance to each net. `make wiring-budget` hangs it on the schematic and runs the `ac` bench where the phase margin is least (`doc/design.md`). Each booster output also carries a 3 x 3 um MIM capacitor to VDD, which these predictions leave out.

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
