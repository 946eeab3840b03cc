.subckt ft_out vdda vss pdb da db out

* LOAD COPIES
XMa na da foot vss sg13_lv_nmos w=6u l=2u ng=1     ; about 1.2 uA at slow_cold, threshold above the 4.5 um diode's
XMb nb db foot vss sg13_lv_nmos w=6u l=2u ng=1
* One footer serves both copies, so its drop is common to them and leaves the ratio alone.
XMfoot foot pdb vss vss sg13_lv_nmos w=2u l=0.13u ng=1   ; short-channel cut-off, a few mV at 4 uA

* CASCODES
* The L = 1 um copies gain about 25 % from VDS = 0.3 V to 0.7 V, so their drains are held at the
* load's own VGS by cascodes biased from a replica of the load at the same current density.
XMca fold bias na vss sg13_lv_nmos w=4u l=0.5u ng=1     ; weak inversion, VDS,sat under 0.1 V
XMcb mirror bias nb vss sg13_lv_nmos w=4u l=0.5u ng=1

* CASCODE BIAS
* The replica current comes from a PMOS with its gate on vss, not from the folding mirror.
* Fed from the mirror, the cascode bias could settle with both copies off (seen at slow_cold).
XMpr bias vss vdda vdda sg13_lv_pmos w=0.3u l=40u ng=1   ; 0.2 to 0.3 uA over corners, gate on vss
XMcr bias bias rep vss sg13_lv_nmos w=0.5u l=0.5u ng=1     ; cascode density
XMrep rep rep foot vss sg13_lv_nmos w=0.25u l=1u ng=1      ; load density, 1 uA/um at L = 1 um

* FOLDING MIRROR
XMpd mirror mirror vdda vdda sg13_lv_pmos w=4u l=1u ng=1   ; diode of the db copy, VSG near 0.43 V
XMpc fold mirror vdda vdda sg13_lv_pmos w=4u l=1u ng=1     ; fold rises when I(db) > I(da)

* FIRST INVERTER, GATED
XMn1 stage fold mid vss sg13_lv_nmos w=0.3u l=0.13u ng=1   ; small gate keeps fold fast
XMn2 mid pdb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1      ; breaks the stack in power-down
XMp1 stage fold vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1
XMp2 stage pdb vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1  ; holds stage high, so out low

* OUTPUT INVERTER
XMn3 out stage vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1    ; 20 fF plus a cell and dec gates
XMp3 out stage vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1

* POWER-DOWN CLAMP
XMclamp fold pdb vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1  ; fold to vdda with pdb low

* WIRE ESTIMATES
Cw_fold fold vss 3f      ; estimated wire load
Cw_mirror mirror vss 3f  ; estimated wire load
Cw_bias bias vss 2f      ; estimated wire load
Cw_stage stage vss 2f    ; estimated wire load
Cw_foot foot vss 2f      ; estimated wire load
.ends ft_out
