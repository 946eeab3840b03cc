.subckt ft_dac vdda vss vbp vbpc pdb sel0 sel1 sel2 sel3 tap

* CASCODE CURRENT SOURCE
XMs0 nds vbp vdda vdda sg13_lv_pmos w=2u l=2u                ; unit of the bias reference, 1 uA
XMs1 nds vbp vdda vdda sg13_lv_pmos w=2u l=2u                ; unit, 1 uA
XMs2 nds vbp vdda vdda sg13_lv_pmos w=2u l=2u                ; unit, 1 uA
XMs3 nds vbp vdda vdda sg13_lv_pmos w=2u l=2u                ; unit, 1 uA
XMs4 nds vbp vdda vdda sg13_lv_pmos w=2u l=2u                ; unit, 1 uA
XMs5 nds vbp vdda vdda sg13_lv_pmos w=2u l=2u                ; unit, 1 uA
XMs6 nds vbp vdda vdda sg13_lv_pmos w=2u l=2u                ; unit, 1 uA
XMs7 nds vbp vdda vdda sg13_lv_pmos w=2u l=2u                ; unit, 1 uA
XMs8 nds vbp vdda vdda sg13_lv_pmos w=2u l=2u                ; unit, 1 uA
XMs9 nds vbp vdda vdda sg13_lv_pmos w=2u l=2u                ; unit, 1 uA
XMsw ncs pdl nds vdda sg13_lv_pmos w=2u l=0.13u              ; power-down switch, about 20 mV drop at 10 uA
XMc0 s21 vbpc ncs vdda sg13_lv_pmos w=2u l=1u                ; cascode, density of the bias cascode
XMc1 s21 vbpc ncs vdda sg13_lv_pmos w=2u l=1u                ; cascode
XMc2 s21 vbpc ncs vdda sg13_lv_pmos w=2u l=1u                ; cascode
XMc3 s21 vbpc ncs vdda sg13_lv_pmos w=2u l=1u                ; cascode
XMc4 s21 vbpc ncs vdda sg13_lv_pmos w=2u l=1u                ; cascode
XMc5 s21 vbpc ncs vdda sg13_lv_pmos w=2u l=1u                ; cascode
XMc6 s21 vbpc ncs vdda sg13_lv_pmos w=2u l=1u                ; cascode
XMc7 s21 vbpc ncs vdda sg13_lv_pmos w=2u l=1u                ; cascode
XMc8 s21 vbpc ncs vdda sg13_lv_pmos w=2u l=1u                ; cascode
XMc9 s21 vbpc ncs vdda sg13_lv_pmos w=2u l=1u                ; cascode

* POWER-DOWN INVERTER
XMpdp pdl pdb vdda vdda sg13_lv_pmos w=0.5u l=0.35u          ; static, longer channel for low leakage
XMpdn pdl pdb vss vss sg13_lv_nmos w=0.3u l=0.13u            ; static, shortest NMOS leaks least

* RESISTOR STRING
* Unit 1.667 k at typical including heads. Rsense in the sense block uses the same unit.
XRu1 s1 vss vss rppd w=2u l=12.63u b=0
XRu2 s2 s1 vss rppd w=2u l=12.63u b=0
XRu3 s3 s2 vss rppd w=2u l=12.63u b=0
XRu4 s4 s3 vss rppd w=2u l=12.63u b=0
XRu5 s5 s4 vss rppd w=2u l=12.63u b=0
XRu6 s6 s5 vss rppd w=2u l=12.63u b=0
XRu7 s7 s6 vss rppd w=2u l=12.63u b=0
XRu8 s8 s7 vss rppd w=2u l=12.63u b=0
XRu9 s9 s8 vss rppd w=2u l=12.63u b=0
XRu10 s10 s9 vss rppd w=2u l=12.63u b=0
XRu11 s11 s10 vss rppd w=2u l=12.63u b=0
XRu12 s12 s11 vss rppd w=2u l=12.63u b=0
XRu13 s13 s12 vss rppd w=2u l=12.63u b=0
XRu14 s14 s13 vss rppd w=2u l=12.63u b=0
XRu15 s15 s14 vss rppd w=2u l=12.63u b=0
XRu16 s16 s15 vss rppd w=2u l=12.63u b=0
XRu17 s17 s16 vss rppd w=2u l=12.63u b=0
XRu18 s18 s17 vss rppd w=2u l=12.63u b=0
XRu19 s19 s18 vss rppd w=2u l=12.63u b=0
XRu20 s20 s19 vss rppd w=2u l=12.63u b=0
XRu21 s21 s20 vss rppd w=2u l=12.63u b=0

* SELECT INVERTERS
XMi0p sel0b sel0 vdda vdda sg13_lv_pmos w=0.5u l=0.35u       ; static, low leakage
XMi0n sel0b sel0 vss vss sg13_lv_nmos w=0.3u l=0.13u         ; static, low leakage
XMi1p sel1b sel1 vdda vdda sg13_lv_pmos w=0.5u l=0.35u       ; static, low leakage
XMi1n sel1b sel1 vss vss sg13_lv_nmos w=0.3u l=0.13u         ; static, low leakage
XMi2p sel2b sel2 vdda vdda sg13_lv_pmos w=0.5u l=0.35u       ; static, low leakage
XMi2n sel2b sel2 vss vss sg13_lv_nmos w=0.3u l=0.13u         ; static, low leakage
XMi3p sel3b sel3 vdda vdda sg13_lv_pmos w=0.5u l=0.35u       ; static, low leakage
XMi3n sel3b sel3 vss vss sg13_lv_nmos w=0.3u l=0.13u         ; static, low leakage

* TAP TREE
* Taps lie at 0.1 V to 0.39 V, where the NMOS carries the transmission gates and
* the PMOS adds little, so the PMOS is kept at half the NMOS width.
* Level sel0
XNa0l a0 sel0b s6 vss sg13_lv_nmos w=1u l=0.13u              ; tap 0
XPa0l a0 sel0 s6 vdda sg13_lv_pmos w=0.5u l=0.13u
XNa0h a0 sel0 s7 vss sg13_lv_nmos w=1u l=0.13u               ; tap 1
XPa0h a0 sel0b s7 vdda sg13_lv_pmos w=0.5u l=0.13u
XNa1l a1 sel0b s8 vss sg13_lv_nmos w=1u l=0.13u              ; tap 2
XPa1l a1 sel0 s8 vdda sg13_lv_pmos w=0.5u l=0.13u
XNa1h a1 sel0 s9 vss sg13_lv_nmos w=1u l=0.13u               ; tap 3
XPa1h a1 sel0b s9 vdda sg13_lv_pmos w=0.5u l=0.13u
XNa2l a2 sel0b s10 vss sg13_lv_nmos w=1u l=0.13u             ; tap 4
XPa2l a2 sel0 s10 vdda sg13_lv_pmos w=0.5u l=0.13u
XNa2h a2 sel0 s11 vss sg13_lv_nmos w=1u l=0.13u              ; tap 5
XPa2h a2 sel0b s11 vdda sg13_lv_pmos w=0.5u l=0.13u
XNa3l a3 sel0b s12 vss sg13_lv_nmos w=1u l=0.13u             ; tap 6
XPa3l a3 sel0 s12 vdda sg13_lv_pmos w=0.5u l=0.13u
XNa3h a3 sel0 s13 vss sg13_lv_nmos w=1u l=0.13u              ; tap 7
XPa3h a3 sel0b s13 vdda sg13_lv_pmos w=0.5u l=0.13u
XNa4l a4 sel0b s14 vss sg13_lv_nmos w=1u l=0.13u             ; tap 8
XPa4l a4 sel0 s14 vdda sg13_lv_pmos w=0.5u l=0.13u
XNa4h a4 sel0 s15 vss sg13_lv_nmos w=1u l=0.13u              ; tap 9
XPa4h a4 sel0b s15 vdda sg13_lv_pmos w=0.5u l=0.13u
XNa5l a5 sel0b s16 vss sg13_lv_nmos w=1u l=0.13u             ; tap 10
XPa5l a5 sel0 s16 vdda sg13_lv_pmos w=0.5u l=0.13u
XNa5h a5 sel0 s17 vss sg13_lv_nmos w=1u l=0.13u              ; tap 11
XPa5h a5 sel0b s17 vdda sg13_lv_pmos w=0.5u l=0.13u
XNa6l a6 sel0b s18 vss sg13_lv_nmos w=1u l=0.13u             ; tap 12
XPa6l a6 sel0 s18 vdda sg13_lv_pmos w=0.5u l=0.13u
XNa6h a6 sel0 s19 vss sg13_lv_nmos w=1u l=0.13u              ; tap 13
XPa6h a6 sel0b s19 vdda sg13_lv_pmos w=0.5u l=0.13u
XNa7l a7 sel0b s20 vss sg13_lv_nmos w=1u l=0.13u             ; tap 14
XPa7l a7 sel0 s20 vdda sg13_lv_pmos w=0.5u l=0.13u
XNa7h a7 sel0 s21 vss sg13_lv_nmos w=1u l=0.13u              ; tap 15
XPa7h a7 sel0b s21 vdda sg13_lv_pmos w=0.5u l=0.13u

* Level sel1
XNb0l b0 sel1b a0 vss sg13_lv_nmos w=1u l=0.13u
XPb0l b0 sel1 a0 vdda sg13_lv_pmos w=0.5u l=0.13u
XNb0h b0 sel1 a1 vss sg13_lv_nmos w=1u l=0.13u
XPb0h b0 sel1b a1 vdda sg13_lv_pmos w=0.5u l=0.13u
XNb1l b1 sel1b a2 vss sg13_lv_nmos w=1u l=0.13u
XPb1l b1 sel1 a2 vdda sg13_lv_pmos w=0.5u l=0.13u
XNb1h b1 sel1 a3 vss sg13_lv_nmos w=1u l=0.13u
XPb1h b1 sel1b a3 vdda sg13_lv_pmos w=0.5u l=0.13u
XNb2l b2 sel1b a4 vss sg13_lv_nmos w=1u l=0.13u
XPb2l b2 sel1 a4 vdda sg13_lv_pmos w=0.5u l=0.13u
XNb2h b2 sel1 a5 vss sg13_lv_nmos w=1u l=0.13u
XPb2h b2 sel1b a5 vdda sg13_lv_pmos w=0.5u l=0.13u
XNb3l b3 sel1b a6 vss sg13_lv_nmos w=1u l=0.13u
XPb3l b3 sel1 a6 vdda sg13_lv_pmos w=0.5u l=0.13u
XNb3h b3 sel1 a7 vss sg13_lv_nmos w=1u l=0.13u
XPb3h b3 sel1b a7 vdda sg13_lv_pmos w=0.5u l=0.13u

* Level sel2
XNc0l c0 sel2b b0 vss sg13_lv_nmos w=1u l=0.13u
XPc0l c0 sel2 b0 vdda sg13_lv_pmos w=0.5u l=0.13u
XNc0h c0 sel2 b1 vss sg13_lv_nmos w=1u l=0.13u
XPc0h c0 sel2b b1 vdda sg13_lv_pmos w=0.5u l=0.13u
XNc1l c1 sel2b b2 vss sg13_lv_nmos w=1u l=0.13u
XPc1l c1 sel2 b2 vdda sg13_lv_pmos w=0.5u l=0.13u
XNc1h c1 sel2 b3 vss sg13_lv_nmos w=1u l=0.13u
XPc1h c1 sel2b b3 vdda sg13_lv_pmos w=0.5u l=0.13u

* Level sel3
XNdl tap sel3b c0 vss sg13_lv_nmos w=1u l=0.13u
XPdl tap sel3 c0 vdda sg13_lv_pmos w=0.5u l=0.13u
XNdh tap sel3 c1 vss sg13_lv_nmos w=1u l=0.13u
XPdh tap sel3b c1 vdda sg13_lv_pmos w=0.5u l=0.13u

* WIRE ESTIMATES
Cw_nds nds vss 5f
Cw_ncs ncs vss 5f
Cw_top s21 vss 10f
Cw_c0 c0 vss 3f
Cw_c1 c1 vss 3f
Cw_pdl pdl vss 2f
.ends ft_dac
