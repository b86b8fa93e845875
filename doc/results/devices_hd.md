# Device evaluation of hd

Written by `python -m hover_bus.devices.page` from the rows of `make devices`. The evaluator (Method manual, section Device evaluator) is compared with ngspice 45 on the extracted hd ebufn_1 and einvp_2 at the three locked corners.

## Bin choice

550 of 550 cases take the bin that ngspice's `showmod` prints (54 cell transistors at the three corners, 496 edge cases at tt_025C_1v80). A bin is named by its L and W ranges in microns.

| transistor | corners | l (um) | w (um) | evaluator | ngspice | agree |
|---|---|---|---|---|---|---|
| ebufn_1 X0 | 3 | 0.15 | 1 | [0.15, 0.18) x [1, 3) | [0.15, 0.18) x [1, 3) | yes |
| ebufn_1 X1 | 3 | 0.15 | 0.42 | [0.15, 0.18) x [0.42, 0.55) | [0.15, 0.18) x [0.42, 0.55) | yes |
| ebufn_1 X2 | 3 | 0.15 | 1 | [0.15, 0.18) x [1, 3) | [0.15, 0.18) x [1, 3) | yes |
| ebufn_1 X3 | 3 | 0.15 | 0.64 | [0.15, 0.18) x [0.55, 1) | [0.15, 0.18) x [0.55, 1) | yes |
| ebufn_1 X4 | 3 | 0.15 | 0.65 | [0.15, 0.18) x [0.55, 1) | [0.15, 0.18) x [0.55, 1) | yes |
| ebufn_1 X5 | 3 | 0.15 | 0.65 | [0.15, 0.18) x [0.55, 1) | [0.15, 0.18) x [0.55, 1) | yes |
| ebufn_1 X6 | 3 | 0.15 | 0.64 | [0.15, 0.18) x [0.55, 1) | [0.15, 0.18) x [0.55, 1) | yes |
| ebufn_1 X7 | 3 | 0.15 | 0.42 | [0.15, 0.18) x [0.42, 0.55) | [0.15, 0.18) x [0.42, 0.55) | yes |
| einvp_2 X0 | 3 | 0.15 | 0.94 | [0.15, 0.18) x [0.55, 1) | [0.15, 0.18) x [0.55, 1) | yes |
| einvp_2 X1 | 3 | 0.15 | 0.65 | [0.15, 0.18) x [0.55, 1) | [0.15, 0.18) x [0.55, 1) | yes |
| einvp_2 X2 | 3 | 0.15 | 0.64 | [0.15, 0.18) x [0.55, 1) | [0.15, 0.18) x [0.55, 1) | yes |
| einvp_2 X3 | 3 | 0.15 | 0.65 | [0.15, 0.18) x [0.55, 1) | [0.15, 0.18) x [0.55, 1) | yes |
| einvp_2 X4 | 3 | 0.15 | 1 | [0.15, 0.18) x [1, 3) | [0.15, 0.18) x [1, 3) | yes |
| einvp_2 X5 | 3 | 0.15 | 1 | [0.15, 0.18) x [1, 3) | [0.15, 0.18) x [1, 3) | yes |
| einvp_2 X6 | 3 | 0.15 | 0.65 | [0.15, 0.18) x [0.55, 1) | [0.15, 0.18) x [0.55, 1) | yes |
| einvp_2 X7 | 3 | 0.15 | 0.65 | [0.15, 0.18) x [0.55, 1) | [0.15, 0.18) x [0.55, 1) | yes |
| einvp_2 X8 | 3 | 0.15 | 0.94 | [0.15, 0.18) x [0.55, 1) | [0.15, 0.18) x [0.55, 1) | yes |
| einvp_2 X9 | 3 | 0.15 | 0.42 | [0.15, 0.18) x [0.42, 0.55) | [0.15, 0.18) x [0.42, 0.55) | yes |

Edge cases, grouped by edge and by the bin taken. A step is the size's offset from the edge, relative, or in nm; the finger cases give l, w and nf in microns.

| wrapper | edge | bin | steps | cases | agree |
|---|---|---|---|---|---|
| pfet_01v8_hvt | l lowest 0.15 | [0.15, 0.18) x [1, 3) | on, -1e-09, +1e-09, +3e-08, +1e-07, +3e-07, +1e-06, +0.0001, +2 nm | 9 | 9 of 9 |
| pfet_01v8_hvt | l top 20.2 | [8, 20.2) x [1, 3) | -3e-07, -1e-06, -0.0001, -2 nm | 4 | 4 of 4 |
| pfet_01v8_hvt | l inner 0.18 | [0.18, 0.25) x [1, 3) | on, -1e-09, +1e-09, +3e-08, +1e-07, +3e-07, +1e-06, +0.0001, +2 nm | 9 | 9 of 9 |
| pfet_01v8_hvt | l inner 0.18 | [0.15, 0.18) x [1, 3) | -3e-08, -1e-07, -3e-07, -1e-06, -0.0001, -2 nm | 6 | 6 of 6 |
| pfet_01v8_hvt | l inner 0.25 | [0.25, 0.5) x [1, 3) | on, -1e-09, +1e-09, +3e-08, +1e-07, +3e-07, +1e-06, +0.0001, +2 nm | 9 | 9 of 9 |
| pfet_01v8_hvt | l inner 0.25 | [0.18, 0.25) x [1, 3) | -3e-08, -1e-07, -3e-07, -1e-06, -0.0001, -2 nm | 6 | 6 of 6 |
| pfet_01v8_hvt | l inner 0.5 | [0.5, 1) x [1, 3) | on, -1e-09, +1e-09, +3e-08, +1e-07, +3e-07, +1e-06, +0.0001, +2 nm | 9 | 9 of 9 |
| pfet_01v8_hvt | l inner 0.5 | [0.25, 0.5) x [1, 3) | -3e-08, -1e-07, -3e-07, -1e-06, -0.0001, -2 nm | 6 | 6 of 6 |
| pfet_01v8_hvt | l inner 1 | [1, 2) x [1, 3) | on, -1e-09, +1e-09, +3e-08, +1e-07, +3e-07, +1e-06, +0.0001, +2 nm | 9 | 9 of 9 |
| pfet_01v8_hvt | l inner 1 | [0.5, 1) x [1, 3) | -3e-08, -1e-07, -3e-07, -1e-06, -0.0001, -2 nm | 6 | 6 of 6 |
| pfet_01v8_hvt | l inner 2 | [2, 4) x [1, 3) | on, -1e-09, +1e-09, +3e-08, +1e-07, +3e-07, +1e-06, +0.0001, +2 nm | 9 | 9 of 9 |
| pfet_01v8_hvt | l inner 2 | [1, 2) x [1, 3) | -3e-08, -1e-07, -3e-07, -1e-06, -0.0001, -2 nm | 6 | 6 of 6 |
| pfet_01v8_hvt | l inner 4 | [4, 8) x [1, 3) | on, -1e-09, +1e-09, +3e-08, +1e-07, +3e-07, +1e-06, +0.0001, +2 nm | 9 | 9 of 9 |
| pfet_01v8_hvt | l inner 4 | [2, 4) x [1, 3) | -3e-08, -1e-07, -3e-07, -1e-06, -0.0001, -2 nm | 6 | 6 of 6 |
| pfet_01v8_hvt | l inner 8 | [8, 20.2) x [1, 3) | on, -1e-09, +1e-09, +3e-08, +1e-07, +3e-07, +1e-06, +0.0001, +2 nm | 9 | 9 of 9 |
| pfet_01v8_hvt | l inner 8 | [4, 8) x [1, 3) | -3e-08, -1e-07, -3e-07, -1e-06, -0.0001, -2 nm | 6 | 6 of 6 |
| pfet_01v8_hvt | w lowest 0.42 | [0.25, 0.5) x [0.42, 0.55) | on, -1e-09, +1e-09, -3e-08, +3e-08, +1e-07, +3e-07, +1e-06, +0.0001, +2 nm | 10 | 10 of 10 |
| pfet_01v8_hvt | w top 1010 | [0.25, 0.5) x [7, 1010) | -1e-07, -3e-07, -1e-06, -0.0001, -2 nm | 5 | 5 of 5 |
| pfet_01v8_hvt | w inner 0.55 | [0.25, 0.5) x [0.55, 1) | on, -1e-09, +1e-09, -3e-08, +3e-08, +1e-07, +3e-07, +1e-06, +0.0001, +2 nm | 10 | 10 of 10 |
| pfet_01v8_hvt | w inner 0.55 | [0.25, 0.5) x [0.42, 0.55) | -1e-07, -3e-07, -1e-06, -0.0001, -2 nm | 5 | 5 of 5 |
| pfet_01v8_hvt | w inner 1 | [0.25, 0.5) x [1, 3) | on, -1e-09, +1e-09, +3e-08, +1e-07, +3e-07, +1e-06, +0.0001, +2 nm | 9 | 9 of 9 |
| pfet_01v8_hvt | w inner 1 | [0.25, 0.5) x [0.55, 1) | -3e-08, -1e-07, -3e-07, -1e-06, -0.0001, -2 nm | 6 | 6 of 6 |
| pfet_01v8_hvt | w inner 3 | [0.25, 0.5) x [3, 5) | on, -1e-09, +1e-09, -3e-08, +3e-08, +1e-07, +3e-07, +1e-06, +0.0001, +2 nm | 10 | 10 of 10 |
| pfet_01v8_hvt | w inner 3 | [0.25, 0.5) x [1, 3) | -1e-07, -3e-07, -1e-06, -0.0001, -2 nm | 5 | 5 of 5 |
| pfet_01v8_hvt | w inner 5 | [0.25, 0.5) x [5, 7) | on, -1e-09, +1e-09, -3e-08, +3e-08, +1e-07, +3e-07, +1e-06, +0.0001, +2 nm | 10 | 10 of 10 |
| pfet_01v8_hvt | w inner 5 | [0.25, 0.5) x [3, 5) | -1e-07, -3e-07, -1e-06, -0.0001, -2 nm | 5 | 5 of 5 |
| pfet_01v8_hvt | w inner 7 | [0.25, 0.5) x [7, 1010) | on, -1e-09, +1e-09, -3e-08, +3e-08, +1e-07, +3e-07, +1e-06, +0.0001, +2 nm | 10 | 10 of 10 |
| pfet_01v8_hvt | w inner 7 | [0.25, 0.5) x [5, 7) | -1e-07, -3e-07, -1e-06, -0.0001, -2 nm | 5 | 5 of 5 |
| pfet_01v8_hvt | fingers | [0.15, 0.18) x [0.42, 0.55) | l=0.15 w=0.42 nf=1, l=0.15 w=0.84 nf=2 | 2 | 2 of 2 |
| pfet_01v8_hvt | fingers | [0.18, 0.25) x [1, 3) | l=0.18 w=1 nf=1 | 1 | 1 of 1 |
| pfet_01v8_hvt | fingers | [0.15, 0.18) x [0.55, 1) | l=0.15 w=1.1 nf=2 | 1 | 1 of 1 |
| pfet_01v8_hvt | fingers | [0.15, 0.18) x [1, 3) | l=0.15 w=2 nf=2, l=0.15 w=15 nf=5 | 2 | 2 of 2 |
| pfet_01v8_hvt | l lowest 0.15 | none | -3e-08, -1e-07, -3e-07, -1e-06, -0.0001, -2 nm | 6 | 6 of 6 |
| pfet_01v8_hvt | l top 20.2 | none | on, -1e-09, +1e-09, -3e-08, +3e-08, -1e-07, +1e-07, +3e-07, +1e-06, +0.0001, +2 nm | 11 | 11 of 11 |
| pfet_01v8_hvt | w lowest 0.42 | none | -1e-07, -3e-07, -1e-06, -0.0001, -2 nm | 5 | 5 of 5 |
| pfet_01v8_hvt | w top 1010 | none | on, -1e-09, +1e-09, -3e-08, +3e-08, +1e-07, +3e-07, +1e-06, +0.0001, +2 nm | 10 | 10 of 10 |
| pfet_01v8_hvt | fingers | none | l=0.15 w=0.42 nf=2, l=0.15 w=2.1 nf=5 | 2 | 2 of 2 |
| nfet_01v8 | l lowest 0.15 | [0.15, 0.18) x [1, 3) | on, -1e-09, +1e-09, +3e-08, +1e-07, +3e-07, +1e-06, +0.0001, +2 nm | 9 | 9 of 9 |
| nfet_01v8 | l top 20.2 | [8, 20.2) x [1, 3) | -3e-07, -1e-06, -0.0001, -2 nm | 4 | 4 of 4 |
| nfet_01v8 | l inner 0.18 | [0.18, 0.25) x [1, 3) | on, -1e-09, +1e-09, +3e-08, +1e-07, +3e-07, +1e-06, +0.0001, +2 nm | 9 | 9 of 9 |
| nfet_01v8 | l inner 0.18 | [0.15, 0.18) x [1, 3) | -3e-08, -1e-07, -3e-07, -1e-06, -0.0001, -2 nm | 6 | 6 of 6 |
| nfet_01v8 | l inner 0.25 | [0.25, 0.5) x [1, 3) | on, -1e-09, +1e-09, +3e-08, +1e-07, +3e-07, +1e-06, +0.0001, +2 nm | 9 | 9 of 9 |
| nfet_01v8 | l inner 0.25 | [0.18, 0.25) x [1, 3) | -3e-08, -1e-07, -3e-07, -1e-06, -0.0001, -2 nm | 6 | 6 of 6 |
| nfet_01v8 | l inner 0.5 | [0.5, 1) x [1, 3) | on, -1e-09, +1e-09, +3e-08, +1e-07, +3e-07, +1e-06, +0.0001, +2 nm | 9 | 9 of 9 |
| nfet_01v8 | l inner 0.5 | [0.25, 0.5) x [1, 3) | -3e-08, -1e-07, -3e-07, -1e-06, -0.0001, -2 nm | 6 | 6 of 6 |
| nfet_01v8 | l inner 1 | [1, 2) x [1, 3) | on, -1e-09, +1e-09, +3e-08, +1e-07, +3e-07, +1e-06, +0.0001, +2 nm | 9 | 9 of 9 |
| nfet_01v8 | l inner 1 | [0.5, 1) x [1, 3) | -3e-08, -1e-07, -3e-07, -1e-06, -0.0001, -2 nm | 6 | 6 of 6 |
| nfet_01v8 | l inner 2 | [2, 4) x [1, 3) | on, -1e-09, +1e-09, +3e-08, +1e-07, +3e-07, +1e-06, +0.0001, +2 nm | 9 | 9 of 9 |
| nfet_01v8 | l inner 2 | [1, 2) x [1, 3) | -3e-08, -1e-07, -3e-07, -1e-06, -0.0001, -2 nm | 6 | 6 of 6 |
| nfet_01v8 | l inner 4 | [4, 8) x [1, 3) | on, -1e-09, +1e-09, +3e-08, +1e-07, +3e-07, +1e-06, +0.0001, +2 nm | 9 | 9 of 9 |
| nfet_01v8 | l inner 4 | [2, 4) x [1, 3) | -3e-08, -1e-07, -3e-07, -1e-06, -0.0001, -2 nm | 6 | 6 of 6 |
| nfet_01v8 | l inner 8 | [8, 20.2) x [1, 3) | on, -1e-09, +1e-09, +3e-08, +1e-07, +3e-07, +1e-06, +0.0001, +2 nm | 9 | 9 of 9 |
| nfet_01v8 | l inner 8 | [4, 8) x [1, 3) | -3e-08, -1e-07, -3e-07, -1e-06, -0.0001, -2 nm | 6 | 6 of 6 |
| nfet_01v8 | w lowest 0.42 | [0.25, 0.5) x [0.42, 0.55) | on, -1e-09, +1e-09, -3e-08, +3e-08, +1e-07, +3e-07, +1e-06, +0.0001, +2 nm | 10 | 10 of 10 |
| nfet_01v8 | w top 1010 | [0.25, 0.5) x [7, 1010) | -1e-07, -3e-07, -1e-06, -0.0001, -2 nm | 5 | 5 of 5 |
| nfet_01v8 | w inner 0.55 | [0.25, 0.5) x [0.55, 1) | on, -1e-09, +1e-09, -3e-08, +3e-08, +1e-07, +3e-07, +1e-06, +0.0001, +2 nm | 10 | 10 of 10 |
| nfet_01v8 | w inner 0.55 | [0.25, 0.5) x [0.42, 0.55) | -1e-07, -3e-07, -1e-06, -0.0001, -2 nm | 5 | 5 of 5 |
| nfet_01v8 | w inner 1 | [0.25, 0.5) x [1, 3) | on, -1e-09, +1e-09, +3e-08, +1e-07, +3e-07, +1e-06, +0.0001, +2 nm | 9 | 9 of 9 |
| nfet_01v8 | w inner 1 | [0.25, 0.5) x [0.55, 1) | -3e-08, -1e-07, -3e-07, -1e-06, -0.0001, -2 nm | 6 | 6 of 6 |
| nfet_01v8 | w inner 3 | [0.25, 0.5) x [3, 5) | on, -1e-09, +1e-09, -3e-08, +3e-08, +1e-07, +3e-07, +1e-06, +0.0001, +2 nm | 10 | 10 of 10 |
| nfet_01v8 | w inner 3 | [0.25, 0.5) x [1, 3) | -1e-07, -3e-07, -1e-06, -0.0001, -2 nm | 5 | 5 of 5 |
| nfet_01v8 | w inner 5 | [0.25, 0.5) x [5, 7) | on, -1e-09, +1e-09, -3e-08, +3e-08, +1e-07, +3e-07, +1e-06, +0.0001, +2 nm | 10 | 10 of 10 |
| nfet_01v8 | w inner 5 | [0.25, 0.5) x [3, 5) | -1e-07, -3e-07, -1e-06, -0.0001, -2 nm | 5 | 5 of 5 |
| nfet_01v8 | w inner 7 | [0.25, 0.5) x [7, 1010) | on, -1e-09, +1e-09, -3e-08, +3e-08, +1e-07, +3e-07, +1e-06, +0.0001, +2 nm | 10 | 10 of 10 |
| nfet_01v8 | w inner 7 | [0.25, 0.5) x [5, 7) | -1e-07, -3e-07, -1e-06, -0.0001, -2 nm | 5 | 5 of 5 |
| nfet_01v8 | fingers | [0.15, 0.18) x [0.42, 0.55) | l=0.15 w=0.42 nf=1, l=0.15 w=0.84 nf=2 | 2 | 2 of 2 |
| nfet_01v8 | fingers | [0.18, 0.25) x [1, 3) | l=0.18 w=1 nf=1 | 1 | 1 of 1 |
| nfet_01v8 | fingers | [0.15, 0.18) x [0.55, 1) | l=0.15 w=1.1 nf=2 | 1 | 1 of 1 |
| nfet_01v8 | fingers | [0.15, 0.18) x [1, 3) | l=0.15 w=2 nf=2, l=0.15 w=15 nf=5 | 2 | 2 of 2 |
| nfet_01v8 | l lowest 0.15 | none | -3e-08, -1e-07, -3e-07, -1e-06, -0.0001, -2 nm | 6 | 6 of 6 |
| nfet_01v8 | l top 20.2 | none | on, -1e-09, +1e-09, -3e-08, +3e-08, -1e-07, +1e-07, +3e-07, +1e-06, +0.0001, +2 nm | 11 | 11 of 11 |
| nfet_01v8 | w lowest 0.42 | none | -1e-07, -3e-07, -1e-06, -0.0001, -2 nm | 5 | 5 of 5 |
| nfet_01v8 | w top 1010 | none | on, -1e-09, +1e-09, -3e-08, +3e-08, +1e-07, +3e-07, +1e-06, +0.0001, +2 nm | 10 | 10 of 10 |
| nfet_01v8 | fingers | none | l=0.15 w=0.42 nf=2, l=0.15 w=2.1 nf=5 | 2 | 2 of 2 |

## Overlap capacitance defaults

39 of 39 values agree with `showmod` within half a unit of its sixth printed digit. The cards are in `tests/cases/models/overlap.sp`.

| card | parameter | given | evaluator (F/m) | ngspice (F/m) | agree |
|---|---|---|---|---|---|
| dlc_positive | cgso | no | 1.68445e-10 | 1.68445e-10 | yes |
| dlc_positive | cgdo | no | 1.68445e-10 | 1.68445e-10 | yes |
| dlc_positive | cgbo | no | 0 | 0 | yes |
| dlc_zero | cgso | no | 6.06403e-10 | 6.06403e-10 | yes |
| dlc_zero | cgdo | no | 6.06403e-10 | 6.06403e-10 | yes |
| dlc_zero | cgbo | no | 0 | 0 | yes |
| dlc_negative | cgso | no | 6.06403e-10 | 6.06403e-10 | yes |
| dlc_negative | cgdo | no | 6.06403e-10 | 6.06403e-10 | yes |
| dlc_negative | cgbo | no | 0 | 0 | yes |
| dlc_absent | cgso | no | 6.06403e-10 | 6.06403e-10 | yes |
| dlc_absent | cgdo | no | 6.06403e-10 | 6.06403e-10 | yes |
| dlc_absent | cgbo | no | 0 | 0 | yes |
| cgsl_without_dlc | cgso | no | 6.06403e-10 | 6.06403e-10 | yes |
| cgsl_without_dlc | cgdo | no | 6.06403e-10 | 6.06403e-10 | yes |
| cgsl_without_dlc | cgbo | no | 0 | 0 | yes |
| cgsl_cgdl_given | cgso | no | 1.52668e-10 | 1.52668e-10 | yes |
| cgsl_cgdl_given | cgdo | no | 2.02668e-10 | 2.02668e-10 | yes |
| cgsl_cgdl_given | cgbo | no | 0 | 0 | yes |
| cgso_negative | cgso | no | -1.17783e-10 | -1.17783e-10 | yes |
| cgso_negative | cgdo | no | 7.22174e-11 | 7.22174e-11 | yes |
| cgso_negative | cgbo | no | 0 | 0 | yes |
| cgdo_negative | cgso | no | 7.42227e-11 | 7.42227e-11 | yes |
| cgdo_negative | cgdo | no | -1.15777e-10 | -1.15777e-10 | yes |
| cgdo_negative | cgbo | no | 0 | 0 | yes |
| dwc_given | cgso | no | 7.58004e-10 | 7.58004e-10 | yes |
| dwc_given | cgdo | no | 7.58004e-10 | 7.58004e-10 | yes |
| dwc_given | cgbo | no | 3.36891e-10 | 3.36891e-10 | yes |
| dwc_absent | cgso | no | 7.39956e-10 | 7.39956e-10 | yes |
| dwc_absent | cgdo | no | 7.39956e-10 | 7.39956e-10 | yes |
| dwc_absent | cgbo | no | 1.15104e-10 | 1.15104e-10 | yes |
| dwc_wint_absent | cgso | no | 7.58004e-10 | 7.58004e-10 | yes |
| dwc_wint_absent | cgdo | no | 7.58004e-10 | 7.58004e-10 | yes |
| dwc_wint_absent | cgbo | no | 0 | 0 | yes |
| oxide_defaults | cgso | no | 1.72657e-10 | 1.72657e-10 | yes |
| oxide_defaults | cgdo | no | 1.72657e-10 | 1.72657e-10 | yes |
| oxide_defaults | cgbo | no | 0 | 0 | yes |
| epsrox_given | cgso | no | 6.45889e-10 | 6.45889e-10 | yes |
| epsrox_given | cgdo | no | 6.45889e-10 | 6.45889e-10 | yes |
| epsrox_given | cgbo | no | 2.34869e-10 | 2.34869e-10 | yes |

## vsat example of the binning appendix

The example of the BSIM3v3 Manual, Appendix D, at Leff 0.5 um and Weff 10 um. The binned cards are played back against a plain card with vsat 1.28e5 at vgs = vds = 1.8 V, and the last column is the relative difference of the drain current. A card with vsat 0.1% higher is given for scale.

| card | binunit | evaluated vsat (m/s) | current against the plain card |
|---|---|---|---|
| vsat_microns | 1 | 128000 | 0 |
| vsat_default | 1 | 128000 | 0 |
| vsat_metres | 0 | 128000 | 0 |
| vsat_faster | | 128128 | 0.000254 |

The plain card draws 7.04976 mA.

## Flattened-card playback

66 of 66 rows lie within 0.1%. Each current row is one transistor at one corner, with the largest error over its four bias points; the error is the flattened card's current less the kit's binned model's, over the latter.

| cell | device | corner | worst bias | kit (uA) | flattened (uA) | error |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__ebufn_1 | X6 sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 drain a_193_369 | ss_125C_1v60 | threshold | -0.874505 | -0.874505 | 1.14e-10% |
| sky130_fd_sc_hd__ebufn_1 | X3 sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 drain VPWR | tt_025C_1v80 | threshold | -0.8759701 | -0.8759701 | 1.14e-10% |
| sky130_fd_sc_hd__ebufn_1 | X6 sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 drain a_193_369 | tt_025C_1v80 | threshold | -0.8759701 | -0.8759701 | 1.14e-10% |
| sky130_fd_sc_hd__einvp_2 | X1 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 drain a_204_47 | ss_125C_1v60 | threshold | 4.286693 | 4.286693 | 4.67e-11% |
| sky130_fd_sc_hd__einvp_2 | X7 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 drain VGND | ss_125C_1v60 | linear | 38.08366 | 38.08366 | -2.62e-11% |
| sky130_fd_sc_hd__einvp_2 | X9 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 drain VGND | ss_125C_1v60 | body | 4.301214 | 4.301214 | -2.33e-11% |
| sky130_fd_sc_hd__ebufn_1 | X7 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 drain VGND | ss_125C_1v60 | body | 4.301214 | 4.301214 | -2.33e-11% |
| sky130_fd_sc_hd__ebufn_1 | X0 sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 drain Z | tt_025C_1v80 | - | -133.7345 | -133.7345 | 0.00e+00% |
| sky130_fd_sc_hd__ebufn_1 | X1 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 drain a_193_369 | tt_025C_1v80 | - | 185.3741 | 185.3741 | 0.00e+00% |
| sky130_fd_sc_hd__ebufn_1 | X2 sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 drain a_383_297 | tt_025C_1v80 | - | -133.7345 | -133.7345 | 0.00e+00% |
| sky130_fd_sc_hd__ebufn_1 | X4 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 drain a_531_47 | tt_025C_1v80 | - | 296.1529 | 296.1529 | 0.00e+00% |
| sky130_fd_sc_hd__ebufn_1 | X5 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 drain Z | tt_025C_1v80 | - | 296.1529 | 296.1529 | 0.00e+00% |
| sky130_fd_sc_hd__ebufn_1 | X7 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 drain VGND | tt_025C_1v80 | - | 185.3741 | 185.3741 | 0.00e+00% |
| sky130_fd_sc_hd__einvp_2 | X0 sky130_fd_pr__pfet_01v8_hvt w=0.94 l=0.15 drain VPWR | tt_025C_1v80 | - | -125.8863 | -125.8863 | 0.00e+00% |
| sky130_fd_sc_hd__einvp_2 | X1 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 drain a_204_47 | tt_025C_1v80 | - | 296.1529 | 296.1529 | 0.00e+00% |
| sky130_fd_sc_hd__einvp_2 | X2 sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 drain VPWR | tt_025C_1v80 | - | -85.21197 | -85.21197 | 0.00e+00% |
| sky130_fd_sc_hd__einvp_2 | X3 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 drain Z | tt_025C_1v80 | - | 296.1529 | 296.1529 | 0.00e+00% |
| sky130_fd_sc_hd__einvp_2 | X4 sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 drain a_215_309 | tt_025C_1v80 | - | -133.7345 | -133.7345 | 0.00e+00% |
| sky130_fd_sc_hd__einvp_2 | X5 sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 drain Z | tt_025C_1v80 | - | -133.7345 | -133.7345 | 0.00e+00% |
| sky130_fd_sc_hd__einvp_2 | X6 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 drain a_204_47 | tt_025C_1v80 | - | 296.1529 | 296.1529 | 0.00e+00% |
| sky130_fd_sc_hd__einvp_2 | X7 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 drain VGND | tt_025C_1v80 | - | 296.1529 | 296.1529 | 0.00e+00% |
| sky130_fd_sc_hd__einvp_2 | X8 sky130_fd_pr__pfet_01v8_hvt w=0.94 l=0.15 drain a_215_309 | tt_025C_1v80 | - | -125.8863 | -125.8863 | 0.00e+00% |
| sky130_fd_sc_hd__einvp_2 | X9 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 drain VGND | tt_025C_1v80 | - | 185.3741 | 185.3741 | 0.00e+00% |
| sky130_fd_sc_hd__ebufn_1 | X0 sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 drain Z | ss_125C_1v60 | - | -88.87185 | -88.87185 | 0.00e+00% |
| sky130_fd_sc_hd__ebufn_1 | X1 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 drain a_193_369 | ss_125C_1v60 | - | 97.03135 | 97.03135 | 0.00e+00% |
| sky130_fd_sc_hd__ebufn_1 | X2 sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 drain a_383_297 | ss_125C_1v60 | - | -88.87184 | -88.87184 | 0.00e+00% |
| sky130_fd_sc_hd__ebufn_1 | X3 sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 drain VPWR | ss_125C_1v60 | - | -54.15077 | -54.15077 | 0.00e+00% |
| sky130_fd_sc_hd__ebufn_1 | X4 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 drain a_531_47 | ss_125C_1v60 | - | 168.1088 | 168.1088 | 0.00e+00% |
| sky130_fd_sc_hd__ebufn_1 | X5 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 drain Z | ss_125C_1v60 | - | 168.1088 | 168.1088 | 0.00e+00% |
| sky130_fd_sc_hd__einvp_2 | X0 sky130_fd_pr__pfet_01v8_hvt w=0.94 l=0.15 drain VPWR | ss_125C_1v60 | - | -83.587 | -83.587 | 0.00e+00% |
| sky130_fd_sc_hd__einvp_2 | X2 sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 drain VPWR | ss_125C_1v60 | - | -54.15078 | -54.15078 | 0.00e+00% |
| sky130_fd_sc_hd__einvp_2 | X3 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 drain Z | ss_125C_1v60 | - | 168.1088 | 168.1088 | 0.00e+00% |
| sky130_fd_sc_hd__einvp_2 | X4 sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 drain a_215_309 | ss_125C_1v60 | - | -88.87185 | -88.87185 | 0.00e+00% |
| sky130_fd_sc_hd__einvp_2 | X5 sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 drain Z | ss_125C_1v60 | - | -88.87184 | -88.87184 | 0.00e+00% |
| sky130_fd_sc_hd__einvp_2 | X6 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 drain a_204_47 | ss_125C_1v60 | - | 168.1088 | 168.1088 | 0.00e+00% |
| sky130_fd_sc_hd__einvp_2 | X8 sky130_fd_pr__pfet_01v8_hvt w=0.94 l=0.15 drain a_215_309 | ss_125C_1v60 | - | -83.587 | -83.587 | 0.00e+00% |
| sky130_fd_sc_hd__ebufn_1 | X0 sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 drain Z | ff_n40C_1v95 | - | -164.0398 | -164.0398 | 0.00e+00% |
| sky130_fd_sc_hd__ebufn_1 | X1 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 drain a_193_369 | ff_n40C_1v95 | - | 294.9874 | 294.9874 | 0.00e+00% |
| sky130_fd_sc_hd__ebufn_1 | X2 sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 drain a_383_297 | ff_n40C_1v95 | - | -164.0398 | -164.0398 | 0.00e+00% |
| sky130_fd_sc_hd__ebufn_1 | X3 sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 drain VPWR | ff_n40C_1v95 | - | -121.4518 | -121.4518 | 0.00e+00% |
| sky130_fd_sc_hd__ebufn_1 | X4 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 drain a_531_47 | ff_n40C_1v95 | - | 457.389 | 457.389 | 0.00e+00% |
| sky130_fd_sc_hd__ebufn_1 | X5 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 drain Z | ff_n40C_1v95 | - | 457.389 | 457.389 | 0.00e+00% |
| sky130_fd_sc_hd__ebufn_1 | X6 sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 drain a_193_369 | ff_n40C_1v95 | - | -121.4518 | -121.4518 | 0.00e+00% |
| sky130_fd_sc_hd__ebufn_1 | X7 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 drain VGND | ff_n40C_1v95 | - | 294.9874 | 294.9874 | 0.00e+00% |
| sky130_fd_sc_hd__einvp_2 | X0 sky130_fd_pr__pfet_01v8_hvt w=0.94 l=0.15 drain VPWR | ff_n40C_1v95 | - | -154.9011 | -154.9011 | 0.00e+00% |
| sky130_fd_sc_hd__einvp_2 | X1 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 drain a_204_47 | ff_n40C_1v95 | - | 457.389 | 457.389 | 0.00e+00% |
| sky130_fd_sc_hd__einvp_2 | X2 sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 drain VPWR | ff_n40C_1v95 | - | -121.4518 | -121.4518 | 0.00e+00% |
| sky130_fd_sc_hd__einvp_2 | X3 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 drain Z | ff_n40C_1v95 | - | 457.389 | 457.389 | 0.00e+00% |
| sky130_fd_sc_hd__einvp_2 | X4 sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 drain a_215_309 | ff_n40C_1v95 | - | -164.0398 | -164.0398 | 0.00e+00% |
| sky130_fd_sc_hd__einvp_2 | X5 sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 drain Z | ff_n40C_1v95 | - | -164.0398 | -164.0398 | 0.00e+00% |
| sky130_fd_sc_hd__einvp_2 | X6 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 drain a_204_47 | ff_n40C_1v95 | - | 457.389 | 457.389 | 0.00e+00% |
| sky130_fd_sc_hd__einvp_2 | X7 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 drain VGND | ff_n40C_1v95 | - | 457.389 | 457.389 | 0.00e+00% |
| sky130_fd_sc_hd__einvp_2 | X8 sky130_fd_pr__pfet_01v8_hvt w=0.94 l=0.15 drain a_215_309 | ff_n40C_1v95 | - | -154.9011 | -154.9011 | 0.00e+00% |
| sky130_fd_sc_hd__einvp_2 | X9 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 drain VGND | ff_n40C_1v95 | - | 294.9874 | 294.9874 | 0.00e+00% |

A to Z delay of each cell at 100 ps and 5 fF, enable asserted:

| cell | corner | A edge | kit (ps) | flattened (ps) | error |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__ebufn_1 | tt_025C_1v80 | rise | 192.6218 | 192.6218 | 0.00e+00% |
| sky130_fd_sc_hd__ebufn_1 | tt_025C_1v80 | fall | 170.6222 | 170.6222 | 0.00e+00% |
| sky130_fd_sc_hd__einvp_2 | tt_025C_1v80 | rise | 54.91816 | 54.91816 | 0.00e+00% |
| sky130_fd_sc_hd__einvp_2 | tt_025C_1v80 | fall | 104.1169 | 104.1169 | 0.00e+00% |
| sky130_fd_sc_hd__ebufn_1 | ss_125C_1v60 | rise | 277.5568 | 277.5568 | 0.00e+00% |
| sky130_fd_sc_hd__ebufn_1 | ss_125C_1v60 | fall | 242.2751 | 242.2751 | 0.00e+00% |
| sky130_fd_sc_hd__einvp_2 | ss_125C_1v60 | rise | 80.32266 | 80.32266 | 0.00e+00% |
| sky130_fd_sc_hd__einvp_2 | ss_125C_1v60 | fall | 130.9278 | 130.9278 | 0.00e+00% |
| sky130_fd_sc_hd__ebufn_1 | ff_n40C_1v95 | rise | 145.6347 | 145.6347 | 0.00e+00% |
| sky130_fd_sc_hd__ebufn_1 | ff_n40C_1v95 | fall | 129.5501 | 129.5501 | 0.00e+00% |
| sky130_fd_sc_hd__einvp_2 | ff_n40C_1v95 | rise | 36.18961 | 36.18961 | 0.00e+00% |
| sky130_fd_sc_hd__einvp_2 | ff_n40C_1v95 | fall | 88.22585 | 88.22585 | 0.00e+00% |
