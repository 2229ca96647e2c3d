# CACE characterisation of lna

Typed out by `python cace/characterise.py report` from CACE's run `RUN_2026-12-24_07-48-24` (`build/cace/runs/RUN_2026-12-24_07-48-24`, not kept).

| run | |
|---|---|
| date | 2026-12-24 08:04 UTC |
| commit | 0577b63 with uncommitted changes |
| command | `make cace JOBS=2` |
| CACE | 2.13.0, netlist source rcx: sign-off's Magic extraction of lna |
| conditions | tt, ss, ff, sf, fs at 27, -20, 85 C, 1.2 V |

## Rows, worst over the corners

| row | figure | limit | worst | unit | where | status |
|---|---|---|---|---|---|---|
| s11 | rf.s11_max_db | at most -10 | -10.269 | dB | sf_m20 | met |
| gain | rf.av_min_db | at least 15 | 15.070 | dB | sf_85 | met |
| s11_wide | rf.s11_max_db_wide | at most -10 | -3.936 | dB | sf_m20 | missed (stretch) |
| gain_wide | rf.av_min_db_wide | at least 15 | 9.945 | dB | sf_85 | missed (stretch) |
| nf | rf.nf_max_db | at most 5 | 4.967 | dB | sf_85 | met |
| idd | rf.idd_ma | at most 3 | 2.754 | mA | fs_85 | met |
| nf_stretch | rf.nf_max_db | at most 3.5 | 4.967 | dB | sf_85 | missed (stretch) |
| nf_wide | rf.nf_max_db_wide | at most 5 | 6.134 | dB | sf_85 | missed (stretch) |
| ipd | rf.ipd_ua | at most 5 | 1.060 | uA | ff_85 | met |
| s11_ac | ac.s11_max_db | at most -10 | -10.278 | dB | sf_m20 | met |
| gain_ac | ac.av_min_db | at least 15 | 15.072 | dB | sf_85 | met |
| wake | wake.t_wake_ns | at most 500 | 370.000 | ns | ss_m20 | met |
| iip3 | iip3.iip3_dbm | at least -10 | -0.409 | dBm | ss_m20 | met (stretch) |

## Every corner

S-parameters (benches/rf.spice), dB, dB, dB, dB:

| corner | s11 | gain | s11_wide | gain_wide |
|---|---|---|---|---|
| tt_27 | -15.719 | 16.107 | -5.444 | 11.166 |
| tt_m20 | -13.975 | 16.431 | -5.028 | 11.305 |
| tt_85 | -18.658 | 15.658 | -6.111 | 10.982 |
| ss_27 | -12.502 | 16.085 | -4.480 | 10.469 |
| ss_m20 | -11.199 | 16.381 | -4.162 | 10.600 |
| ss_85 | -14.776 | 15.722 | -5.037 | 10.360 |
| ff_27 | -19.327 | 15.888 | -6.771 | 11.825 |
| ff_m20 | -17.271 | 16.230 | -6.221 | 11.967 |
| ff_85 | -19.247 | 15.370 | -7.574 | 11.569 |
| sf_27 | -11.554 | 15.478 | -4.291 | 10.084 |
| sf_m20 | -10.269 | 15.698 | -3.936 | 10.107 |
| sf_85 | -13.451 | 15.070 | -4.811 | 9.945 |
| fs_27 | -19.642 | 16.565 | -7.144 | 12.198 |
| fs_m20 | -20.343 | 16.962 | -6.623 | 12.423 |
| fs_85 | -17.942 | 16.041 | -7.981 | 11.924 |

Noise (benches/rf_noise.spice), dB, mA, dB, dB:

| corner | nf | idd | nf_stretch | nf_wide |
|---|---|---|---|---|
| tt_27 | 4.039 | 1.912 | 4.039 | 5.107 |
| tt_m20 | 3.442 | 1.637 | 3.442 | 4.446 |
| tt_85 | 4.702 | 2.174 | 4.702 | 5.796 |
| ss_27 | 4.208 | 1.697 | 4.208 | 5.342 |
| ss_m20 | 3.593 | 1.451 | 3.593 | 4.662 |
| ss_85 | 4.865 | 1.946 | 4.865 | 6.023 |
| ff_27 | 3.861 | 2.218 | 3.861 | 4.847 |
| ff_m20 | 3.287 | 1.895 | 3.287 | 4.213 |
| ff_85 | 4.527 | 2.504 | 4.527 | 5.541 |
| sf_27 | 4.289 | 1.515 | 4.289 | 5.432 |
| sf_m20 | 3.691 | 1.283 | 3.691 | 4.773 |
| sf_85 | 4.967 | 1.737 | 4.967 | 6.134 |
| fs_27 | 3.832 | 2.445 | 3.832 | 4.814 |
| fs_m20 | 3.242 | 2.115 | 3.242 | 4.162 |
| fs_85 | 4.495 | 2.754 | 4.495 | 5.507 |

Power-down (benches/rf_pd.spice), uA:

| corner | ipd |
|---|---|
| tt_27 | 0.004207 |
| tt_m20 | 0.0005047 |
| tt_85 | 0.156 |
| ss_27 | 0.0007995 |
| ss_m20 | 0.0004567 |
| ss_85 | 0.022 |
| ff_27 | 0.053 |
| ff_m20 | 0.00193 |
| ff_85 | 1.060 |
| sf_27 | 0.001641 |
| sf_m20 | 0.0005016 |
| sf_85 | 0.046 |
| fs_27 | 0.024 |
| fs_m20 | 0.0009846 |
| fs_85 | 0.561 |

Node voltages (benches/ac.spice), dB, dB:

| corner | s11_ac | gain_ac |
|---|---|---|
| tt_27 | -15.725 | 16.109 |
| tt_m20 | -13.980 | 16.433 |
| tt_85 | -18.665 | 15.660 |
| ss_27 | -12.506 | 16.088 |
| ss_m20 | -11.203 | 16.384 |
| ss_85 | -14.781 | 15.724 |
| ff_27 | -19.334 | 15.890 |
| ff_m20 | -17.278 | 16.231 |
| ff_85 | -19.244 | 15.371 |
| sf_27 | -11.557 | 15.480 |
| sf_m20 | -10.278 | 15.705 |
| sf_85 | -13.455 | 15.072 |
| fs_27 | -19.637 | 16.567 |
| fs_m20 | -20.353 | 16.964 |
| fs_85 | -17.938 | 16.043 |

Wake time (benches/wake.spice), ns:

| corner | wake |
|---|---|
| tt_27 | 216.000 |
| tt_m20 | 254.000 |
| tt_85 | 186.000 |
| ss_27 | 304.000 |
| ss_m20 | 370.000 |
| ss_85 | 252.000 |
| ff_27 | 110.000 |
| ff_m20 | 172.000 |
| ff_85 | 136.000 |
| sf_27 | 222.000 |
| sf_m20 | 364.000 |
| sf_85 | 192.000 |
| fs_27 | 200.000 |
| fs_m20 | 160.000 |
| fs_85 | 174.000 |

IIP3 (benches/iip3.spice), dBm:

| corner | iip3 |
|---|---|
| tt_27 | 0.589 |
| tt_m20 | 0.186 |
| tt_85 | 1.158 |
| ss_27 | 0.020 |
| ss_m20 | -0.409 |
| ss_85 | 0.579 |
| ff_27 | 1.250 |
| ff_m20 | 0.888 |
| ff_85 | 1.788 |
| sf_27 | -0.016 |
| sf_m20 | -0.253 |
| sf_85 | 0.530 |
| fs_27 | 1.051 |
| fs_m20 | 0.641 |
| fs_85 | 1.369 |

## Against sign-off at tt_27

Sign-off's figures from its own run of the benches at tt_27 (`signoff sim` into `build/cace/signoff`, by the same command), on the extraction that CACE ran.

| row | CACE | sign-off | CACE less sign-off | unit |
|---|---|---|---|---|
| s11 | -15.7193 | -15.7193 | 0 | dB |
| gain | 16.1067 | 16.1067 | 0 | dB |
| nf | 4.03908 | 4.03908 | 0 | dB |
| idd | 1.91247 | 1.91247 | 0 | mA |
| wake | 216 | 216 | 0 | ns |
| ipd | 0.00420653 | 0.00420653 | 0 | uA |
| s11_ac | -15.7249 | -15.7249 | 0 | dB |
| gain_ac | 16.1088 | 16.1088 | 0 | dB |
| nf_stretch | 4.03908 | 4.03908 | 0 | dB |
| iip3 | 0.588882 | 0.588882 | 3.85e-07 | dBm |
| s11_wide | -5.44391 | -5.44391 | 0 | dB |
| gain_wide | 11.1658 | 11.1658 | 0 | dB |
| nf_wide | 5.10709 | 5.10709 | 0 | dB |

## Not run here

Mismatch rows (samples) are sign-off's and `make mc`'s.
Rows whose figure no deck gives: area (lna.area_um2).
