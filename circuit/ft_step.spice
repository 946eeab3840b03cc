.subckt ft_step vdda vss vbp vbpc pdb vbu

* REFERENCE VOLTAGE
XMref_s nref vbp vdda vdda sg13_lv_pmos w=2u l=2u              ; one DAC unit, 1 uA
XMref_c gb vbpc nref vdda sg13_lv_pmos w=2u l=1u               ; cascode, density of the DAC cascode
* dV is the unit current through rppd with rhigh in series. About 7% of rhigh would
* hold dV flat. The replica's compression and the copies leave the step about 1.5%
* larger at 95 C than at -40 C, so the rhigh share is 10% and dV falls a little instead.
XRdv_p gb ndv vss rppd w=1u l=95.6u b=0                        ; most of dV, +2% over the range
XRdv_h ndv ga vss rhigh w=1u l=1.8u b=0                         ; about 10% of dV, -27% over the range
XRcm1 ga ncm1 vss rppd w=0.5u l=100u b=0                       ; common mode near 0.25 V, inside the tap range
XRcm2 ncm1 ncm2 vss rppd w=0.5u l=100u b=0
XRcm3 ncm2 ncm3 vss rppd w=0.5u l=100u b=0
XRcm4 ncm3 ncm4 vss rppd w=0.5u l=100u b=0
XRcm5 ncm4 vss vss rppd w=0.5u l=100u b=0

* REPLICA PAIR
XMtail rcommon vbp vdda vdda sg13_lv_pmos w=4u l=2u ng=2       ; two bias units, 2 uA
* Same current density as the core pair (8u/2u at 3 uA), twice as long for matching.
XMrep_a da_r ga rcommon rcommon sg13_lv_pmos w=5.33u l=4u      ; lower gate, larger share
XMrep_b db_r gb rcommon rcommon sg13_lv_pmos w=5.33u l=4u

* SUBTRACTING MIRROR
* The difference current is about a third of a branch current, so the mirror's error
* is amplified about three times. A device at gm/Id 6 needs 0.55 V to 0.67 V of VGS,
* which leaves the replica no drain headroom at slow_cold. These are 60 um2 devices near
* gm/Id 18 with rppd source resistors that bring the effective gm/Id to about 6 and
* hold the drains near 0.45 V, where the core's loads sit.
XMload_b db_r db_r sb vss sg13_lv_nmos w=4u l=15u              ; diode on the smaller branch
XRload_b sb vss vss rppd w=0.5u l=255u b=0                     ; degeneration, about 130 k
XMcopy_b da_r db_r sa vss sg13_lv_nmos w=4u l=15u              ; takes the smaller branch from the larger one
XRcopy_b sa vss vss rppd w=0.5u l=255u b=0

* DIFFERENCE CURRENT TO VBU
* No source resistors here. The difference falls about 25% from -40 C to 95 C while a
* branch current rises. With a source resistor on this diode alone, da_r moved 68 mV
* against db_r over the range, and the copy's error moved the step by about 1.6%.
* The pair is 45 um long, not 90 um: its gates hold da_r, whose settling after the release of
* pd was the slowest part of the start. The W/L is unchanged and the copy's mismatch (0.4% at
* 180 um2) grows to about 0.8%, small beside the 5.2% of the whole step bias.
XMdiff_d da_r da_r vss vss sg13_lv_nmos w=1u l=45u              ; da_r 41 mV above db_r at fast_hot, 5 mV more than at 2u/90u
XMdiff_c vbu da_r vss vss sg13_lv_nmos w=1u l=45u               ; 1:1 copy into the unit diode

* UNIT DIODE
* Four units of the core's source, so each core unit carries a quarter of the difference.
XMunit_0 vbu vbu vdda vdda sg13_lv_pmos w=1u l=12.5u
XMunit_1 vbu vbu vdda vdda sg13_lv_pmos w=1u l=12.5u
XMunit_2 vbu vbu vdda vdda sg13_lv_pmos w=1u l=12.5u
XMunit_3 vbu vbu vdda vdda sg13_lv_pmos w=1u l=12.5u

* POWER-DOWN CLAMP
XMpd_vbu vbu pdb vdda vdda sg13_lv_pmos w=0.3u l=0.13u          ; vbu to vdda, every unit off

* START TIMER
* start is high from the release of pd until the timer crosses the NOR's threshold, about
* 2 us later. cal never reaches it, so a recalibration finds vbu settled and leaves it alone.
XMpd_p pdl pdb vdda vdda sg13_lv_pmos w=0.5u l=0.35u           ; static, low leakage
XMpd_n pdl pdb vss vss sg13_lv_nmos w=0.3u l=0.13u
XMtimer_i timer vbp vdda vdda sg13_lv_pmos w=0.5u l=8u         ; about a sixteenth of a DAC unit
XCtimer timer vss cap_cmim w=12.5u l=12.5u                     ; 0.23 pF
XMtimer_r timer pdl vss vss sg13_lv_nmos w=0.3u l=0.13u        ; empties the timer while pd is high
XMnor_p1 nor_m timer vdda vdda sg13_lv_pmos w=0.5u l=0.35u        ; NOR of pd and the timer, long PMOS for low leakage
XMnor_p2 start_n pdl nor_m vdda sg13_lv_pmos w=0.5u l=0.35u
XMnor_n1 start_n timer vss vss sg13_lv_nmos w=0.3u l=0.13u         ; minimum, it drives one inverter
XMnor_n2 start_n pdl vss vss sg13_lv_nmos w=0.3u l=0.13u
XMstartb_p startb start_n vdda vdda sg13_lv_pmos w=0.5u l=0.35u    ; inverters to both switch polarities, sized as the NOR
XMstartb_n startb start_n vss vss sg13_lv_nmos w=0.3u l=0.13u
XMstart_p start startb vdda vdda sg13_lv_pmos w=0.5u l=0.35u
XMstart_n start startb vss vss sg13_lv_nmos w=0.3u l=0.13u

* START OF VBU
* While start is high, vbu gets six more copies of the difference current and six more
* diode units' worth of PMOS, so it slews and settles about seven times faster toward the
* same level. The shorter devices land it within a few per cent, and the rest settles with
* the diode's own time constant (about 1.7 us) before the first decision.
XMboost nb1 da_r vss vss sg13_lv_nmos w=1u l=7.5u              ; six copies of the difference
XMboost_s1 vbu start nb2 vss sg13_lv_nmos w=0.5u l=0.13u       ; two in series, 0.27 nA off at fast_hot
XMboost_s2 nb2 start nb1 vss sg13_lv_nmos w=0.5u l=0.13u
XMlevel nlevel vbu vdda vdda sg13_lv_pmos w=10u l=6.25u        ; W/L of 20 units, set so fast_hot and ss, 95 C land on either side
XMlevel_s vbu startb nlevel vdda sg13_lv_pmos w=0.5u l=0.5u    ; on the drain side, where its drop moves no level; 0.29 nA off at fast_hot

* WIRE ESTIMATES
Cw_vbu vbu vss 30f
Cw_gb gb vss 3f
Cw_ga ga vss 3f
Cw_rcommon rcommon vss 3f
Cw_da_r da_r vss 10f                                            ; runs along both difference devices
Cw_db_r db_r vss 3f
* The start logic's nets and the nodes between the boost switches. Left bare, the trim bench
* at slow_cold stopped with "timestep too small" at ibias on three falling ramps.
Cw_pdl pdl vss 2f
Cw_start start vss 2f
Cw_startb startb vss 2f
Cw_start_n start_n vss 1f
Cw_nor_m nor_m vss 0.5f
Cw_timer timer vss 1f
Cw_nb1 nb1 vss 1f
Cw_nb2 nb2 vss 0.5f
Cw_nlevel nlevel vss 1f
.ends ft_step
