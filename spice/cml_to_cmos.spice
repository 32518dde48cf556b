* CML to CMOS converter
.subckt cml_to_cmos inp inn out vdd vdd_logic vss
* Junction areas of the MOS devices come from w and ng (as, ad, ps, pd left unset).
* vdd reaches this cell only through the coupling capacitors, so no device here connects to it.

* input coupling
xccp inp gp cap_cmim w=8.2u l=8.2u
xccn inn gn cap_cmim w=8.2u l=8.2u

* input inverters
* 60 uA each at the 0.6 V trip point, gm/ID near 9 for 1.1 mS
xm1pn ap gp vss vss sg13_lv_nmos w=2u l=0.13u
xm1pp ap gp vdd_logic vdd_logic sg13_lv_pmos w=4.6u l=0.13u
xm1nn an gn vss vss sg13_lv_nmos w=2u l=0.13u
* 2 % narrower than xm1pp, so that with no input an rests about 20 mV below ap and the keeper
* settles with bp low and out high, not balanced between its two states
xm1np an gn vdd_logic vdd_logic sg13_lv_pmos w=4.5u l=0.13u

* trip-point replica
* The pfet is 4 % narrower than the inverters' ratio. That biases the gates a few millivolts low,
* which centres the duty cycle at the top input frequency over the corners.
xmrn trip trip vss vss sg13_lv_nmos w=1u l=0.13u
xmrp trip trip vdd_logic vdd_logic sg13_lv_pmos w=2.2u l=0.13u

* bias resistors
* 10 kOhm rsil from the replica puts the coupling corner near 110 MHz, below the slowest band
* at ss_hot divided by 4. Biasing from the replica rather than from each inverter's own output
* keeps the output swing out of the bias, which would otherwise skew the duty cycle.
xrbp trip gp vss rsil w=0.5u l=71.5u b=9
xrbn trip gn vss rsil w=0.5u l=71.5u b=9

* second stage
xm2pn bp ap vss vss sg13_lv_nmos w=1u l=0.13u
xm2pp bp ap vdd_logic vdd_logic sg13_lv_pmos w=2.3u l=0.13u
xm2nn bn an vss vss sg13_lv_nmos w=1u l=0.13u
xm2np bn an vdd_logic vdd_logic sg13_lv_pmos w=2.3u l=0.13u

* cross-coupled keeper
* a sixth of the second stage, enough to hold bp and bn in antiphase for the duty cycle
xmkpn bp bn vss vss sg13_lv_nmos w=0.15u l=0.13u
xmkpp bp bn vdd_logic vdd_logic sg13_lv_pmos w=0.35u l=0.13u
xmknn bn bp vss vss sg13_lv_nmos w=0.15u l=0.13u
xmknp bn bp vdd_logic vdd_logic sg13_lv_pmos w=0.35u l=0.13u

* output driver
xm3pn out bp vss vss sg13_lv_nmos w=2u l=0.13u
xm3pp out bp vdd_logic vdd_logic sg13_lv_pmos w=4.6u l=0.13u
* matching load for bn, a capacitor in place of a second driver's gates
xcdummy bn vss cap_cmim w=2.4u l=2.4u

* wire estimates
* 2 fF + 0.1 fF/um: inner nets 10 um, output 40 um to the divider
cwire_trip trip vss 3f
cwire_gp gp vss 3f
cwire_gn gn vss 3f
cwire_ap ap vss 3f
cwire_an an vss 3f
cwire_bp bp vss 3f
cwire_bn bn vss 3f
cwire_out out vss 6f
.ends cml_to_cmos
