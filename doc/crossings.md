# Corner crossings of the relaxation clock

The frequency of `relaxation_clock` is set by the rppd reference resistor, the cap_cmim timing capacitor and the V_BE of the npn13G2, while its hv MOS devices carry the mirror, the comparator and the start-up. The locked corners tt, slow and fast move all of these one way, so this study runs the crossings that the specification's ranges allow, where passives, transistors and supply move apart. It runs once, outside CI, on the extracted filled tile, as signoff extracts it. It was first run on the schematic, before the tile was drawn, and those results follow the tile's.

## Points

Every crossing below is a corner of `signoff/crossings.toml` and runs at -40, 27 and 85 C.

| crossing | what it is |
|---|---|
| `slow` at -40 C | slow and cold. This is the locked slow corner and already one of the nine points of `signoff run`, so it is listed here for completeness only. |
| `slow_2v75` | the slow corner at 2.75 V |
| `fast_2v25` | the fast corner at 2.25 V (fast and hot at low supply) |
| `mos_slow_passives_fast_2v25`, `_2v75` | MOS ss and HBT wcs, with rppd and cap_cmim bcs |
| `mos_fast_passives_slow_2v25`, `_2v75` | MOS ff and HBT bcs, with rppd and cap_cmim wcs |
| `mos_slow_hbt_fast`, `mos_fast_hbt_slow` | MOS ss with HBT bcs at 2.25 V, and MOS ff with HBT wcs at 2.75 V, both at typical passives |
| `slow_hbt_fast`, `fast_hbt_slow` | the locked slow and fast corners with only the HBT corner reversed |
| `sf_passives_slow_2v25`, `fs_passives_slow_2v25` | hv MOS sf or fs, with rppd, cap_cmim and HBT wcs, at 2.25 V |
| `sf_passives_fast_2v75`, `fs_passives_fast_2v75` | hv MOS sf or fs, with rppd, cap_cmim and HBT bcs, at 2.75 V |

The kit models the HBT corners apart from the MOS corners (cornerHBT.lib and cornerMOShv.lib), so nothing ties a slow MOS corner to a slow HBT. The HBT sets V_BE in both the reference current (V_BE - c V_T) / R_REF and the swing on C_T, and it sets the V_CE of every npn13G2, so the last four crossings test the HBT against the MOS. The first two of them do so at typical passives. The other two reverse the HBT where the frequency margin is least, at the locked slow and fast corners.

The comparator, the buffer and the start-up set the hv NMOS against the hv PMOS, which the locked corners always move together. The last four crossings therefore take the kit's mixed corners mos_sf and mos_fs, in which the hv NMOS parameters lie between tt and ss and the hv PMOS between tt and ff (sf), or the other way round (fs). Each runs with the passives and the HBT at the end that the supply makes worse, slow at 2.25 V and fast at 2.75 V.

## Running the study

Run the study from the repository's root after `make layout netlist`:

```
signoff sim signoff/crossings.toml oscillation startup stress --samples 0 -j 3 --out build/crossings \
    --corner slow,slow_2v75,fast_2v25,mos_slow_passives_fast_2v25,mos_slow_passives_fast_2v75,mos_fast_passives_slow_2v25,mos_fast_passives_slow_2v75,mos_slow_hbt_fast,mos_fast_hbt_slow,slow_hbt_fast,fast_hbt_slow,sf_passives_slow_2v25,fs_passives_slow_2v25,sf_passives_fast_2v75,fs_passives_fast_2v75
```

signoff extracts the filled tile, build/gds/relaxation_clock.gds, and runs every bench on its netlist, with the same 1 Tohm to ground on every node as `signoff/relaxation_clock.toml`. Add `--schematic` to run the schematic instead. `--samples 0` leaves out the Monte Carlo row duty_mismatch, which is not part of the study. Each run's deck, log and waveform are placed in `build/crossings/spec`, and spec/values.csv holds every figure. The configuration repeats the benches of `signoff/relaxation_clock.toml` without the hand ratio, because `aeglay.analysis` knows only the locked corners. For the same reason the crossings are not compared with the hand analysis. signoff also runs the oscillation bench once more at each corner's own temperature for the supply_current row, which adds 15 runs that repeat the 27 C figures (85 C for `slow`).

On the extracted tile the whole study took 22 min 8 s on three cores (2026-12-24), while a Monte Carlo run and a start-up study shared the machine.

## Results on the extracted tile

The figures below come from the `signoff sim` run above on the extracted filled tile of commit 2dda039 on 2026-12-24 (signoff 1.6c, ngspice-45), every transient at the 0.2 ns step. Its tile is that of the signoff run of commit febc057 (doc/relaxation_clock.md, Results), whose figures at the locked corners it repeats exactly for `slow`.

| crossing | MOS | HBT | res | cap | vdd (V) | temp (C) | freq_mhz | duty_error_pp | startup_us | vce_max_v |
|---|---|---|---|---|---|---|---|---|---|---|
| `slow` | ss | wcs | wcs | wcs | 2.25 | -40 | 8.109 | -0.26 | 1.43 | 1.230 |
| `slow` | ss | wcs | wcs | wcs | 2.25 | 27 | 8.073 | -0.11 | 1.54 | 1.054 |
| `slow` | ss | wcs | wcs | wcs | 2.25 | 85 | 8.064 | +0.17 | 1.51 | 0.945 |
| `slow_2v75` | ss | wcs | wcs | wcs | 2.75 | -40 | 8.109 | -0.09 | 1.13 | 1.228 |
| `slow_2v75` | ss | wcs | wcs | wcs | 2.75 | 27 | 8.075 | +0.10 | 1.15 | 1.057 |
| `slow_2v75` | ss | wcs | wcs | wcs | 2.75 | 85 | 8.065 | +0.44 | 1.18 | 0.954 |
| `fast_2v25` | ff | bcs | bcs | bcs | 2.25 | -40 | 11.882 | -0.37 | 1.15 | 1.213 |
| `fast_2v25` | ff | bcs | bcs | bcs | 2.25 | 27 | 11.803 | -0.17 | 1.20 | 1.038 |
| `fast_2v25` | ff | bcs | bcs | bcs | 2.25 | 85 | 11.758 | +0.20 | 1.35 | 0.929 |
| `mos_slow_passives_fast_2v25` | ss | wcs | bcs | bcs | 2.25 | -40 | 11.868 | -0.33 | 1.30 | 1.238 |
| `mos_slow_passives_fast_2v25` | ss | wcs | bcs | bcs | 2.25 | 27 | 11.769 | -0.15 | 1.41 | 1.065 |
| `mos_slow_passives_fast_2v25` | ss | wcs | bcs | bcs | 2.25 | 85 | 11.712 | +0.16 | 1.52 | 0.948 |
| `mos_slow_passives_fast_2v75` | ss | wcs | bcs | bcs | 2.75 | -40 | 11.864 | -0.13 | 1.06 | 1.236 |
| `mos_slow_passives_fast_2v75` | ss | wcs | bcs | bcs | 2.75 | 27 | 11.773 | +0.09 | 1.18 | 1.064 |
| `mos_slow_passives_fast_2v75` | ss | wcs | bcs | bcs | 2.75 | 85 | 11.721 | +0.48 | 1.24 | 0.959 |
| `mos_fast_passives_slow_2v25` | ff | bcs | wcs | wcs | 2.25 | -40 | 8.121 | -0.28 | 1.25 | 1.204 |
| `mos_fast_passives_slow_2v25` | ff | bcs | wcs | wcs | 2.25 | 27 | 8.093 | -0.12 | 1.28 | 1.034 |
| `mos_fast_passives_slow_2v25` | ff | bcs | wcs | wcs | 2.25 | 85 | 8.097 | +0.20 | 1.33 | 0.926 |
| `mos_fast_passives_slow_2v75` | ff | bcs | wcs | wcs | 2.75 | -40 | 8.127 | -0.04 | 0.97 | 1.203 |
| `mos_fast_passives_slow_2v75` | ff | bcs | wcs | wcs | 2.75 | 27 | 8.098 | +0.19 | 1.09 | 1.042 |
| `mos_fast_passives_slow_2v75` | ff | bcs | wcs | wcs | 2.75 | 85 | 8.102 | +0.55 | 1.13 | 0.935 |
| `mos_slow_hbt_fast` | ss | bcs | typ | typ | 2.25 | -40 | 9.748 | -0.30 | 1.31 | 1.209 |
| `mos_slow_hbt_fast` | ss | bcs | typ | typ | 2.25 | 27 | 9.693 | -0.13 | 1.40 | 1.029 |
| `mos_slow_hbt_fast` | ss | bcs | typ | typ | 2.25 | 85 | 9.640 | +0.21 | 1.39 | 0.923 |
| `mos_fast_hbt_slow` | ff | wcs | typ | typ | 2.75 | -40 | 9.711 | -0.05 | 0.98 | 1.232 |
| `mos_fast_hbt_slow` | ff | wcs | typ | typ | 2.75 | 27 | 9.658 | +0.15 | 0.99 | 1.064 |
| `mos_fast_hbt_slow` | ff | wcs | typ | typ | 2.75 | 85 | 9.643 | +0.53 | 1.16 | 0.962 |
| `slow_hbt_fast` | ss | bcs | wcs | wcs | 2.25 | -40 | 8.133 | -0.27 | 1.42 | 1.205 |
| `slow_hbt_fast` | ss | bcs | wcs | wcs | 2.25 | 27 | 8.100 | -0.11 | 1.51 | 1.030 |
| `slow_hbt_fast` | ss | bcs | wcs | wcs | 2.25 | 85 | 8.065 | +0.22 | 1.47 | 0.898 |
| `fast_hbt_slow` | ff | wcs | bcs | bcs | 2.75 | -40 | 11.857 | -0.07 | 0.89 | 1.236 |
| `fast_hbt_slow` | ff | wcs | bcs | bcs | 2.75 | 27 | 11.769 | +0.15 | 0.99 | 1.065 |
| `fast_hbt_slow` | ff | wcs | bcs | bcs | 2.75 | 85 | 11.722 | +0.54 | 1.15 | 0.964 |
| `sf_passives_slow_2v25` | sf | wcs | wcs | wcs | 2.25 | -40 | 8.106 | -0.07 | 1.39 | 1.230 |
| `sf_passives_slow_2v25` | sf | wcs | wcs | wcs | 2.25 | 27 | 8.072 | +0.12 | 1.47 | 1.054 |
| `sf_passives_slow_2v25` | sf | wcs | wcs | wcs | 2.25 | 85 | 8.071 | +0.45 | 1.42 | 0.946 |
| `fs_passives_slow_2v25` | fs | wcs | wcs | wcs | 2.25 | -40 | 8.099 | -0.47 | 1.35 | 1.229 |
| `fs_passives_slow_2v25` | fs | wcs | wcs | wcs | 2.25 | 27 | 8.068 | -0.35 | 1.41 | 1.053 |
| `fs_passives_slow_2v25` | fs | wcs | wcs | wcs | 2.25 | 85 | 8.068 | -0.14 | 1.46 | 0.948 |
| `sf_passives_fast_2v75` | sf | bcs | bcs | bcs | 2.75 | -40 | 11.895 | +0.14 | 0.98 | 1.212 |
| `sf_passives_fast_2v75` | sf | bcs | bcs | bcs | 2.75 | 27 | 11.814 | +0.43 | 1.00 | 1.038 |
| `sf_passives_fast_2v75` | sf | bcs | bcs | bcs | 2.75 | 85 | 11.766 | +0.95 | 1.14 | 0.937 |
| `fs_passives_fast_2v75` | fs | bcs | bcs | bcs | 2.75 | -40 | 11.892 | -0.40 | 0.95 | 1.211 |
| `fs_passives_fast_2v75` | fs | bcs | bcs | bcs | 2.75 | 27 | 11.812 | -0.19 | 1.04 | 1.038 |
| `fs_passives_fast_2v75` | fs | bcs | bcs | bcs | 2.75 | 85 | 11.765 | +0.15 | 1.17 | 0.937 |

The supply current is stated at tt only (200 uA), and the crossings draw 82.7 to 133.9 uA at their own temperature.

No crossing misses a row. The table holds each row's worst figure at the crossings against that of the locked corners.

| row | limit | locked corners, worst | crossings, worst | where | margin at the crossings |
|---|---|---|---|---|---|
| frequency, high end | 12 MHz | 11.890 MHz | 11.895 MHz | `sf_passives_fast_2v75`, -40 C | 0.87 % |
| frequency, low end | 8 MHz | 8.064 MHz | 8.064 MHz | `slow`, 85 C, the locked corner | 0.80 % |
| duty_corners | +-2 pp | +0.60 pp | +0.95 pp | `sf_passives_fast_2v75`, 85 C | 1.05 pp |
| startup | 2 us | 1.54 us | 1.54 us | `slow`, 27 C, the locked corner | 0.46 us |
| vce_margin | 1.4 V | 1.230 V | 1.238 V | `mos_slow_passives_fast_2v25`, -40 C | 0.162 V |

The frequency follows the passives, and every crossing lies within 0.05 % of the locked corners' range of 8.064 to 11.890 MHz. The only point beyond it is `sf_passives_fast_2v75` at -40 C, 0.005 MHz above the fast corner. Transistors slow with passives fast run at 11.71 to 11.87 MHz, and transistors fast with passives slow at 8.09 to 8.13 MHz, so the slow and fast corners, where the MOS devices and the HBT move with the passives, still bound the frequency. The duty moves with the hv NMOS against the hv PMOS, as on the schematic, and reaches +0.95 pp with sf, fast passives and 85 C, against +0.60 pp on the tile (and +0.60 pp at the same crossing on the schematic). The start-up is slowest at the locked slow corner, 27 C. The highest V_CE lies 8 mV above that of the locked corners. No crossing becomes a corner of `signoff/relaxation_clock.toml`, because every figure stays inside its row, and each would add about 12 CPU minutes to every CI run.

## Results on the schematic

The figures below come from three `signoff sim` runs of `signoff/crossings.toml` on the schematic on 2026-12-23 (signoff 1.6c, ngspice-45). The oscillation figures come from a run of the oscillation bench alone on commit c3d9046. The start-up and stress figures come from the full run, made on commit c43e704 just before the oscillation bench changed. The netlist of the block and the start-up and stress measurements in `aeglay/measure.py` are the same in both commits. The start-up and stress decks gained their 20 mV hold on C_T after that run (see Misses), and only the two points marked * were run again with it. On the older oscillation bench (2.8 us, 8 periods) the full run's frequencies lay within 0.11 % and its duty figures within 0.01 pp of those below.

| crossing | MOS | HBT | res | cap | vdd (V) | temp (C) | freq_mhz | duty_error_pp | supply_ua | startup_us | vce_max_v |
|---|---|---|---|---|---|---|---|---|---|---|---|
| `slow` | ss | wcs | wcs | wcs | 2.25 | -40 | 8.061 | -0.08 | 123.0 | 1.11 | 1.243 |
| `slow_2v75` | ss | wcs | wcs | wcs | 2.75 | -40 | 8.062 | +0.03 | 124.8 | 1.00 | 1.230 |
| `slow_2v75` | ss | wcs | wcs | wcs | 2.75 | 27 | 8.059 | +0.12 | 103.3 | 1.13 | 1.063 |
| `slow_2v75` | ss | wcs | wcs | wcs | 2.75 | 85 | 8.074 | +0.31 | 83.5 | 1.15 | 0.962 |
| `fast_2v25` | ff | bcs | bcs | bcs | 2.25 | -40 | 11.943 | -0.12 | 150.0 | 0.90 | 1.214 |
| `fast_2v25` | ff | bcs | bcs | bcs | 2.25 | 27 | 11.906 | -0.02 | 123.4 | 0.95 | 1.042 |
| `fast_2v25` | ff | bcs | bcs | bcs | 2.25 | 85 | 11.899 | +0.18 | 99.0 | 1.18 | 0.935 |
| `mos_slow_passives_fast_2v25` | ss | wcs | bcs | bcs | 2.25 | -40 | 11.896 | -0.10 | 151.8 | 0.91 | 1.246 |
| `mos_slow_passives_fast_2v25` | ss | wcs | bcs | bcs | 2.25 | 27 | 11.863 | -0.02 | 125.8 | 1.28 | 1.078 |
| `mos_slow_passives_fast_2v25` | ss | wcs | bcs | bcs | 2.25 | 85 | 11.842 | +0.15 | 101.8 | 1.35 | 0.956 |
| `mos_slow_passives_fast_2v75` | ss | wcs | bcs | bcs | 2.75 | -40 | 11.894 | +0.03 | 154.0 | 0.95 | 1.240 |
| `mos_slow_passives_fast_2v75` | ss | wcs | bcs | bcs | 2.75 | 27 | 11.867 | +0.13 | 128.1 | 0.93 | 1.066 |
| `mos_slow_passives_fast_2v75` | ss | wcs | bcs | bcs | 2.75 | 85 | 11.851 | +0.35 | 104.3 | 1.15 | 0.966 |
| `mos_fast_passives_slow_2v25` | ff | bcs | wcs | wcs | 2.25 | -40 | 8.085 | -0.08 | 121.5 | 0.88 | 1.205 |
| `mos_fast_passives_slow_2v25` | ff | bcs | wcs | wcs | 2.25 | 27 | 8.079 | -0.01 | 99.5 | 1.08 | 1.039 |
| `mos_fast_passives_slow_2v25` | ff | bcs | wcs | wcs | 2.25 | 85 | 8.111 | +0.16 | 79.3 | 1.24 | 0.932 |
| `mos_fast_passives_slow_2v75` | ff | bcs | wcs | wcs | 2.75 | -40 | 8.093 | +0.07 | 124.2 | 0.73 | 1.203 |
| `mos_fast_passives_slow_2v75` | ff | bcs | wcs | wcs | 2.75 | 27 | 8.086 | +0.17 | 102.2 | 0.81 | 1.046 |
| `mos_fast_passives_slow_2v75` | ff | bcs | wcs | wcs | 2.75 | 85 | 8.118 | +0.38 | 82.2 | 1.01 | 0.940 |
| `mos_slow_hbt_fast` | ss | bcs | typ | typ | 2.25 | -40 | 9.750 | -0.09 | 133.7 | 1.06 | 1.218 |
| `mos_slow_hbt_fast` | ss | bcs | typ | typ | 2.25 | 27 | 9.725 | -0.02 | 109.5 | 1.31 | 1.042 |
| `mos_slow_hbt_fast` | ss | bcs | typ | typ | 2.25 | 85 | 9.730 | +0.16 | 87.2 | 1.17 | 0.929 |
| `mos_fast_hbt_slow` | ff | wcs | typ | typ | 2.75 | -40 | 9.692 | +0.07 | 139.3 | 1.11 | 1.234 |
| `mos_fast_hbt_slow` | ff | wcs | typ | typ | 2.75 | 27 | 9.683 | +0.16 | 115.9 | 1.02 * | 1.068 * |
| `mos_fast_hbt_slow` | ff | wcs | typ | typ | 2.75 | 85 | 9.693 | +0.37 | 94.5 | 1.34 | 0.968 |
| `slow_hbt_fast` | ss | bcs | wcs | wcs | 2.25 | -40 | 8.099 | -0.08 | 121.0 | 1.06 | 1.216 |
| `slow_hbt_fast` | ss | bcs | wcs | wcs | 2.25 | 27 | 8.087 | -0.02 | 98.9 | 1.37 | 1.039 |
| `slow_hbt_fast` | ss | bcs | wcs | wcs | 2.25 | 85 | 8.107 | +0.15 | 78.4 | 1.36 | 0.927 |
| `fast_hbt_slow` | ff | wcs | bcs | bcs | 2.75 | -40 | 11.885 | +0.06 | 155.6 | 1.08 | 1.240 |
| `fast_hbt_slow` | ff | wcs | bcs | bcs | 2.75 | 27 | 11.862 | +0.17 | 129.8 | 1.05 * | 1.070 * |
| `fast_hbt_slow` | ff | wcs | bcs | bcs | 2.75 | 85 | 11.850 | +0.40 | 106.2 | 1.28 | 0.969 |

The two figures marked * come from the mended start-up and stress decks (see Misses), run on 2026-12-23 with `signoff sim signoff/crossings.toml startup stress --schematic --samples 0 --corner mos_fast_hbt_slow,fast_hbt_slow --at temp=27 --out build/crossings_mended -j 2` on commit 2ab8a79.

The supply current is stated at tt only (200 uA), and the crossings draw 78.4 to 155.6 uA.

### hv NMOS against hv PMOS

The figures below come from one `signoff sim` run of `signoff/crossings.toml` on the schematic on 2026-12-23 (signoff 1.6c, ngspice-45, commit 68935fb), with the command under Running the study and `--schematic`, the hv MOS crossings on their own. The start-up and stress decks are those with the 20 mV hold on C_T.

| crossing | MOS | HBT | res | cap | vdd (V) | temp (C) | freq_mhz | duty_error_pp | supply_ua | startup_us | vce_max_v |
|---|---|---|---|---|---|---|---|---|---|---|---|
| `sf_passives_slow_2v25` | sf | wcs | wcs | wcs | 2.25 | -40 | 8.057 | +0.01 | 123.2 | 1.12 | 1.239 |
| `sf_passives_slow_2v25` | sf | wcs | wcs | wcs | 2.25 | 27 | 8.054 | +0.09 | 101.7 | 1.40 | 1.063 |
| `sf_passives_slow_2v25` | sf | wcs | wcs | wcs | 2.25 | 85 | 8.075 | +0.27 | 81.9 | 1.51 | 0.953 |
| `fs_passives_slow_2v25` | fs | wcs | wcs | wcs | 2.25 | -40 | 8.050 | -0.18 | 123.2 | 1.09 | 1.239 |
| `fs_passives_slow_2v25` | fs | wcs | wcs | wcs | 2.25 | 27 | 8.049 | -0.13 | 101.7 | 1.21 | 1.059 |
| `fs_passives_slow_2v25` | fs | wcs | wcs | wcs | 2.25 | 85 | 8.072 | -0.01 | 82.0 | 1.67 | 0.956 |
| `sf_passives_fast_2v75` | sf | bcs | bcs | bcs | 2.75 | -40 | 11.960 | +0.17 | 152.3 | 0.78 | 1.213 |
| `sf_passives_fast_2v75` | sf | bcs | bcs | bcs | 2.75 | 27 | 11.921 | +0.31 | 125.8 | 0.82 | 1.046 |
| `sf_passives_fast_2v75` | sf | bcs | bcs | bcs | 2.75 | 85 | 11.911 | +0.60 | 101.5 | 1.14 | 0.942 |
| `fs_passives_fast_2v75` | fs | bcs | bcs | bcs | 2.75 | -40 | 11.955 | -0.08 | 152.4 | 0.63 | 1.217 |
| `fs_passives_fast_2v75` | fs | bcs | bcs | bcs | 2.75 | 27 | 11.918 | +0.01 | 125.8 | 0.75 | 1.048 |
| `fs_passives_fast_2v75` | fs | bcs | bcs | bcs | 2.75 | 85 | 11.909 | +0.21 | 101.5 | 1.09 | 0.944 |

No point misses a row. Three rows come out worse than at the locked corners, whose worst figures from the signoff run of 2026-12-23 stand in doc/relaxation_clock.md, section Results.

| row | limit | locked corners, worst | hv MOS crossings, worst | worse by | where |
|---|---|---|---|---|---|
| frequency, high end | 12 MHz | 11.953 MHz | 11.960 MHz | 0.007 MHz, the margin falls from 0.39 % to 0.33 % | `sf_passives_fast_2v75`, -40 C |
| frequency, low end | 8 MHz | 8.055 MHz | 8.049 MHz | 0.006 MHz, the margin falls from 0.69 % to 0.61 % | `fs_passives_slow_2v25`, 27 C |
| duty_corners | +-2 pp | +0.43 pp | +0.60 pp | 0.17 pp | `sf_passives_fast_2v75`, 85 C |
| startup | 2 us | 1.47 us | 1.67 us | 0.20 us | `fs_passives_slow_2v25`, 85 C |
| vce_margin | 1.4 V | 1.241 V | 1.239 V | not worse | `sf_passives_slow_2v25` and `fs_passives_slow_2v25`, -40 C |

The duty moves with the hv NMOS against the hv PMOS. With sf it rises to +0.27 pp and +0.60 pp at 85 C, and with fs it falls to -0.18 pp, against +0.43 pp at the locked fast corner. The comparator's NMOS pair and PMOS mirrors and the buffer's inverters set the skew between the edges of CLK, and a mixed corner unbalances them. The start-up is slowest with fs, slow passives and 85 C. fs has the slower hv PMOS, and both the kick that lifts Y and the sense that ends the kick are hv PMOS devices. It keeps 0.33 us of the 2 us row. The frequency moves by less than 0.1 % from the locked corners, and the two extremes of the block now sit at the mixed corners. Every figure stays inside its row, so no crossing becomes a corner of `signoff/relaxation_clock.toml`. The frequency row has the least margin, so the extracted tile was run at these four crossings again (Results on the extracted tile, above).

### Comparison with the locked corners

The locked corners' figures are those of doc/relaxation_clock.md, section Results.

| row | limit | locked corners, worst | crossings, worst | where |
|---|---|---|---|---|
| frequency | 8 to 12 MHz | 8.057 and 11.953 MHz | 8.059 and 11.943 MHz | `slow_2v75`, 27 C and `fast_2v25`, -40 C |
| duty_corners | +-2 pp | +0.43 pp | +0.40 pp | `fast_hbt_slow`, 85 C |
| startup | 2 us | 1.50 us | 1.37 us | `slow_hbt_fast`, 27 C |
| vce_margin | 1.4 V | 1.243 V | 1.246 V | `mos_slow_passives_fast_2v25`, -40 C |

The frequency follows the passives. With the transistors slow and the passives fast the clock runs at 11.84 to 11.90 MHz, against 11.91 to 11.95 MHz at the fast corner, and with the transistors fast and the passives slow it runs at 8.08 to 8.12 MHz, against 8.06 to 8.08 MHz at the slow corner. The supply moves it by less than 0.1 % between 2.25 and 2.75 V at either corner. A reversed HBT pulls the frequency inward, to 8.087 MHz at `slow_hbt_fast` and 11.862 MHz at `fast_hbt_slow` (27 C), so the locked corners, where the HBT moves with the MOS devices, still bound the frequency. The highest V_CE of the study lies 3 mV above that of the locked corners and leaves 154 mV of margin. On the older oscillation bench, the full run's `slow` corner gave the frequencies of doc/relaxation_clock.md at all three temperatures, and its worst start-up (1.50 us at 27 C) and V_CE (1.243 V at -40 C).

## Misses

No crossing misses a row on its figures, the four hv MOS crossings included. In the first run, four runs gave no value: the start-up and stress benches at `mos_fast_hbt_slow` and at `fast_hbt_slow`, both at 27 C (MOS ff, HBT wcs, 2.75 V). In each, ngspice found no operating point with EN low. Gmin and source stepping failed, the VBIC temperature limiting function received NaN, and the transient operating point ended in "timestep too small". The oscillation bench, whose `.ic` holds the emitters and the bias nodes, solved both points.

The clock itself runs there. The operating point was checked in separate ngspice decks with EN low, which use the kit's `.spiceinit` with one thread. At MOS ff, HBT wcs and typical passives it fails at 27 C and 2.75 V. It solves at every other point tried, which were 26 and 28 C, -20 to 60 C in coarser steps, 2.25 to 2.7 V at 27 C, and 27 C and 2.75 V with tt or ss MOS devices or with the HBT typical. A `.nodeset` on the emitters, or more gmin and source steps, did not help. A `.nodeset` on the thermal nodes of the 23 npn13G2 instances alone, at their 28 C values (below 10 nK), lets it solve at 27 C.

The start-up and stress decks were mended instead. Their `.ic` now holds the C_T plates 20 mV apart near their EN-low level (VDD - 0.32 V and VDD - 0.34 V) while the operating point is solved, which stands for the pair's own offset and leaves every other node free. Both points then solve, with the figures marked * above. At the slow corner, 27 C, the mended start-up deck reads 1.47 us against 1.50 us before. The failing case is kept as two corners of `signoff/crossings.toml` and not of `signoff/relaxation_clock.toml`, because a corner there runs every row at three temperatures, about 12 CPU minutes more in every CI run.
