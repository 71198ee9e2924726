* feedback divider, 1/beta = 1 + r2/r1 = 20, upper corner from r2 c2
* typed out by make_feedback.py, edit that and run it again

.subckt feedback out tap vcm vss

* r2, nineteen units matched to r1, so the gain ratio holds whatever the sheet resistance
* every body lies in one n-well on vcm, which keeps their 1.1 pF off vss
xr2_1 out r2_1 vcm rppd w=1u l=389u  ; 100 kohm unit, 385 squares
xr2_2 r2_1 r2_2 vcm rppd w=1u l=389u
xr2_3 r2_2 r2_3 vcm rppd w=1u l=389u
xr2_4 r2_3 r2_4 vcm rppd w=1u l=389u
xr2_5 r2_4 r2_5 vcm rppd w=1u l=389u
xr2_6 r2_5 r2_6 vcm rppd w=1u l=389u
xr2_7 r2_6 r2_7 vcm rppd w=1u l=389u
xr2_8 r2_7 r2_8 vcm rppd w=1u l=389u
xr2_9 r2_8 r2_9 vcm rppd w=1u l=389u
xr2_10 r2_9 r2_10 vcm rppd w=1u l=389u
xr2_11 r2_10 r2_11 vcm rppd w=1u l=389u
xr2_12 r2_11 r2_12 vcm rppd w=1u l=389u
xr2_13 r2_12 r2_13 vcm rppd w=1u l=389u
xr2_14 r2_13 r2_14 vcm rppd w=1u l=389u
xr2_15 r2_14 r2_15 vcm rppd w=1u l=389u
xr2_16 r2_15 r2_16 vcm rppd w=1u l=389u
xr2_17 r2_16 r2_17 vcm rppd w=1u l=389u
xr2_18 r2_17 r2_18 vcm rppd w=1u l=389u
xr2_19 r2_18 tap vcm rppd w=1u l=389u

* r1, one unit to vcm
xr1 tap vcm vcm rppd w=1u l=389u

* c2, four 4.2 pF units across r2, 1.9 mohm x 16.8 pF = 32 us for f_p near 5 kHz
* top plates on tap, bottom plates on out where their substrate capacitance is driven
xc2_1 tap out cap_cmim w=52.9u l=52.9u
xc2_2 tap out cap_cmim w=52.9u l=52.9u
xc2_3 tap out cap_cmim w=52.9u l=52.9u
xc2_4 tap out cap_cmim w=52.9u l=52.9u

* vss reaches only the substrate tie in the layout

.ends feedback
