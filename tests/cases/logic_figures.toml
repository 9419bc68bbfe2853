# ----------------------------------------------------------------------------
# logic_figures.toml    figures of the untrimmed loop for the logic tables
# ----------------------------------------------------------------------------

# Typed from the datasheet, section 4 (CI run of commit 60bfa66, three
# corners), and from the Corner Crossings document, section 1.1 (ss_cold and
# ff_hot_low, which is the ff_hot corner). The crossings printed no filter
# values, so those two corners borrow them from ss and ff.

[tt]
source         = "datasheet section 4, CI run of commit 60bfa66"
commit         = "60bfa66"
lock_band      = 14
lock_vctrl_v   = 0.8014
vcen_v         = 0.8392
edge_low_v     = 0.753
edge_high_v    = 0.927
amplitude_v    = 0.3684
kvco_mhz_per_v = 230.8
step_mv        = 83.42
f_max_ghz      = 4.374
div_margin_pct = 96
r_kohm         = 27.25
c1_pf          = 14.75
c2_pf          = 0.6743
icp_ua         = 68.11

[ss]
source         = "datasheet section 4, CI run of commit 60bfa66"
commit         = "60bfa66"
lock_band      = 4
lock_vctrl_v   = 0.8997
vcen_v         = 0.8465
edge_low_v     = 0.757
edge_high_v    = 0.937
amplitude_v    = 0.3907
kvco_mhz_per_v = 195.7
step_mv        = 121.3
f_max_ghz      = 4.139
div_margin_pct = 76.75
r_kohm         = 32.51
c1_pf          = 16.55
c2_pf          = 0.6219
icp_ua         = 71.65

[ff]
source         = "datasheet section 4, CI run of commit 60bfa66"
commit         = "60bfa66"
lock_band      = 29
lock_vctrl_v   = 0.8699
vcen_v         = 0.8535
edge_low_v     = 0.761
edge_high_v    = 0.945
amplitude_v    = 0.3773
kvco_mhz_per_v = 244.6
step_mv        = 63.84
f_max_ghz      = 4.625
div_margin_pct = 96
r_kohm         = 22.84
c1_pf          = 13.04
c2_pf          = 0.5732
icp_ua         = 69.52

# step_mv is the window width over the window row (1.370 steps), f_max_ghz
# the band_high row, icp_ua the pump current at 0.9 V
[ss_cold]
source         = "Corner Crossings section 1.1, ss_cold"
borrowed       = "ss"
lock_band      = 4
lock_vctrl_v   = 0.715
vcen_v         = 0.715
edge_low_v     = 0.663
edge_high_v    = 0.767
amplitude_v    = 0.245
kvco_mhz_per_v = 323.1
step_mv        = 75.91
f_max_ghz      = 4.153
div_margin_pct = 47
r_kohm         = 32.51
c1_pf          = 16.55
c2_pf          = 0.6219
icp_ua         = 44.13

[ff_hot]
source         = "Corner Crossings section 1.1, ff_hot_low"
borrowed       = "ff"
lock_band      = 28
lock_vctrl_v   = 0.892
vcen_v         = 0.859
edge_low_v     = 0.739
edge_high_v    = 0.981
amplitude_v    = 0.534
kvco_mhz_per_v = 161.3
step_mv        = 97.50
f_max_ghz      = 4.552
div_margin_pct = 96
r_kohm         = 22.84
c1_pf          = 13.04
c2_pf          = 0.5732
icp_ua         = 109.8
