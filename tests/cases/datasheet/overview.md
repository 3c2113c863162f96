# Blendt

## 3. Block figures and crossings

The pump figures are from its bench at each corner and from `make crossings`.

| figure (target) | tt | ss | ff | ss_wire2x | ss, −40 °C, 1.2 | ff, 125 °C, 0.665 V, 0.8 |
|---|---|---|---|---|---|---|
| current balance at 0.27 V (%) | −0.50 | −0.04 | −0.46 | −0.12 | −0.60 | 0.04 |
| Icp R1 (V, 0.184 to 0.216) | 0.198 | 0.180* | 0.213 | 0.180* | 0.187 | 0.186 |

The other benches gave the figures below.

| figure (target) | tt | ss | ff | ss_wire2x | ss, −40 °C, 1.2 | ff, 125 °C, 0.665 V, 0.8 |
|---|---|---|---|---|---|---|
| arbiter offset (ps, under 2) | −0.09 | −0.14 | −0.11 | −1.11 | −0.11 | −0.10 |

## 4. Wire loads doubled

`make wiresweep` ran every bench with rows (commit d1e10ab, schematic).

| row | limit | ss | margin | ss_wire2x | margin | shift |
|---|---|---|---|---|---|---|
| band_floor | at most 4.0 GHz | 2.688 | +1.312 | 2.671 | +1.329 | +0.017 |
| pump_mismatch | at most 3% | 3.90 | −0.90 | 2.87 | +0.13 | +1.03 |

## 5. Calibration logic

Not read.
