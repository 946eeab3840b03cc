.subckt ft_bias vdda vss ibias pd pdb vbp vbpc

* NMOS CASCODE INPUT
* Rb lifts the cascode gate (ibias) above the diode gate (ng), so the input and
* output stacks keep their lower devices saturated with drains near 0.2 V.
XRb1 ibias nrb vss rppd w=0.5u l=100u b=0                   ; 51 k, half of Rb
XRb2 nrb ng vss rppd w=0.5u l=100u b=0                      ; 102 k total, 0.2 V at 2 uA
XMNic ng ibias nis vss sg13_lv_nmos w=4u l=2u               ; input cascode, same stack as branch A
XMNis nis pdb nix vss sg13_lv_nmos w=0.5u l=0.13u           ; copy of the branch A switch so both stacks match
XMNi nix ng vss vss sg13_lv_nmos w=4u l=4u                  ; 2 uA diode, long for matching

* PMOS REFERENCE, BRANCH A
XMNac vbp ibias nas vss sg13_lv_nmos w=4u l=2u              ; output cascode
XMNas nas pdb nax vss sg13_lv_nmos w=0.5u l=0.13u           ; power-down switch, minimum L leaks least when hot
XMNa nax ng vss vss sg13_lv_nmos w=4u l=4u                  ; 1:1 copy of the 2 uA input
XMPr1 nra vbp vdda vdda sg13_lv_pmos w=2u l=2u              ; reference unit, 1 uA
XMPr2 nra vbp vdda vdda sg13_lv_pmos w=2u l=2u              ; reference unit, 1 uA
XMPrs nrs pd nra vdda sg13_lv_pmos w=0.4u l=0.13u           ; one fifth of the DAC switch, equal drop
XMPrc1 vbp vbpc nrs vdda sg13_lv_pmos w=2u l=1u             ; cascode, same density as the DAC cascode
XMPrc2 vbp vbpc nrs vdda sg13_lv_pmos w=2u l=1u             ; cascode, same density as the DAC cascode

* CASCODE GATE, BRANCH B
XMNb nbx ng vss vss sg13_lv_nmos w=2u l=4u                  ; 1 uA
XMNbs vbpc pdb nbx vss sg13_lv_nmos w=0.5u l=0.13u          ; power-down switch
XMPb vbpc vbpc vdda vdda sg13_lv_pmos w=1u l=10u            ; W/L 0.1 at 1 uA leaves the DAC source 0.22 V to 0.35 V of VSD

* POWER-DOWN CLAMPS
XMPuvbp vbp pdb vdda vdda sg13_lv_pmos w=0.3u l=0.13u       ; vbp to vdda
XMPuvbpc vbpc pdb vdda vdda sg13_lv_pmos w=0.3u l=0.13u     ; vbpc to vdda
XMNcl ibias pd vss vss sg13_lv_nmos w=0.5u l=0.13u          ; ibias and cascode gates to vss
XMNgl ng pd vss vss sg13_lv_nmos w=0.3u l=0.13u             ; diode gates to vss

* WIRE ESTIMATES
Cw_ibias ibias vss 5f
Cw_ng ng vss 5f
Cw_nra nra vss 2f
Cw_nrs nrs vss 2f
Cw_nbx nbx vss 2f
.ends ft_bias
