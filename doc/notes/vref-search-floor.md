# Vref search below the ladder floor

The logic bench checks every trained Vref code against the vertical centre of the PRBS7 read eye
at its widest opening, which the bench computes itself from the step responses of the tables, and
allows 1.5 codes. On the tt tables (the hand-made placeholder file, model run) that centre is
865 mV, Vref code 27.1, and at the trained strobe the eye spans 643 to 1085 mV.

The first joint delay and Vref search took the middle of the passing codes and landed on code 30
or 31, about 20 mV high. The cause is the ladder floor. Code 0 is 57.5 % of VDDQ (690 mV at
1.2 V), above the eye's lower edge, so every code from 0 up to about 61 passes and the middle of
the passing codes is the middle of the ladder, not of the eye. The transistor lane has the same
shape: a 433 mV read eye around the 876 mV POD midpoint reaches down to about 660 mV at tt.

The search now stops at the POD midpoint (code 29, 877 mV) whenever code 0 passes. That is
12.5 mV (1.9 codes) above the full-bin eye's centre on these tables, because the eye's centre sits
below the POD midpoint. The half-bin eye, with less intersymbol interference, centres at code 27.8
and passes. The read-voltage budget gives Vref quantisation 3 mV, so the bench still lists every
case that checks a full-bin set as a miss: `boot_full`, `r6_near_zero_full`, `r6_near_one_full`,
`r1_range_1050ps`, `r2_k0_switch`, `r2_k1_switch`, `l14_code0_at_centre`, `l14_code0_early` and
`l11_request_in_rerun` (`python3 -m kabdq.logic`, model, placeholder tt tables). A ladder that
reaches below the eye, whose range was chosen for the POD midpoint of 0.80 to 0.95 V rather than
for the eye's edges, would let the search find both edges.
