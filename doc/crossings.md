# Crossings

## 1 Corners

The specification's ranges allow crossings that signoff's three corners do not hold.
`make crossings` runs each block's shortest bench at four of them, outside CI, from
benches/crossings.toml (signoff/lpf.toml with four more corners). Fast process at 70 C
and 0.57 V is held by the project's own rows of signoff/lpf.toml and is not repeated
here. The four crossings are given in the following table.

| Corner | MOS | rppd, MIM | Temperature | Supply |
|---|---|---|---|---|
| ss_bcs | ss | bcs | 0 C | 0.57 V |
| ff_wcs | ff | wcs | 70 C | 0.66 V |
| ff_cold | ff | bcs | 0 C | 0.66 V |
| ss_hot | ss | wcs | 70 C | 0.57 V |

## 2 Results

The figures at each crossing are given in the following table, with a row limit in the
last column where a figure has one. The bias and start-up rows are from the bias with
the loop zero and the 20u/10u replicas (`signoff sim benches/crossings.toml startup
--corner C`, and bias). The cmfb rows are from this cut's master, its loop opened inside
the whole filter at each crossing's trim code (`signoff sim benches/crossings.toml cmfb
--corner C`). Every other figure is from the run of this cut before the
bias's trim taps were retuned and its detector latch was given its two capacitors
(`make crossings`, outputs in build/crossings/), and it has not been run again since.
biquad1 is extracted and the other cells are on their schematics. design_gm and
design_biquad run at code 4 (gmb 12.6 uS), not at a searched code.

| Figure | ss_bcs | ff_wcs | ff_cold | ss_hot | Limit |
|---|---:|---:|---:|---:|---|
| design_gm net loss go/gmb | 0.104 | 0.039 | 0.026 | 0.055 | 0.06 (plan) |
| design_gm CM ring gain | 0.030 | 0.094 | 0.079 | 0.148 | 1/9 (plan) |
| design_gm HD3 (%) | 0.216 | 0.329 | 0.322 | 0.213 | 0.3 (plan) |
| cmfb pm_deg | 84.8 | 69.3 | 61.2 | 81.9 | at least 50 |
| cmfb pm_deg at 0.57 V | 84.8 | 66.1 | 54.4 | 81.9 | at least 50 |
| cmfb ugf (kHz) | 93.7 | 360 | 583 | 235 | - |
| bias pm_deg | 58.4 | 81.6 | 59.3 | 70.9 | at least 50 |
| design_biquad fc at code 4 (MHz) | 1.036 | 0.752 | 1.130 | 0.827 | trim's reach |
| design_biquad q1 / q2 | 0.535 / 0.912 | 0.545 / 1.274 | 0.545 / 1.244 | 0.558 / 1.316 | 0.541 / 1.307 |
| design_biquad k1 + k2 (dB) | -4.79 | -1.37 | -0.79 | -1.27 | - |
| startup t_settle_us | 22.4 | 20.0 | 17.6 | 21.6 | at most 20 |
| startup t_settle_us at 0.57 V | 22.4 | 22.2 | 15.2 | 21.6 | at most 20 |
| startup power_uw | 76.6 | 56.8 | 77.7 | 56.5 | - |

## 3 Failures

- Start-up misses at ss_bcs (22.4 us), ff_wcs (20.0 us, and 22.2 us at 0.57 V) and
  ss_hot (21.6 us), while the slow and fast corners and fast 0.57 V meet the row with
  the loop zero. Before the loop zero these read 34.0, 21.3 (29.3) and 29.5 us.
- At ss_bcs biquad2's Q falls to 0.91 and the two sections' DC gains sum to -4.8 dB at
  code 4, because of the cells' loss at ss 0 C (0.104 gmb) against fast passives. The
  trim search does not run in design_biquad, so the cutoff after trim is not known here.
- The CM ring gain at ss_hot is 0.148, over the 1/9 aim, as at tt (finding DR1).

The list in signoff/pending holds these as crossings_startup, dc_gain and dr1_cm_ring.
