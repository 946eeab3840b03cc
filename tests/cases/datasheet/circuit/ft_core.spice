.subckt ft_core a b
* DEVICES
XMa d g s b sg13_lv_nmos w=1u l=1u   ; outline 1.36 x 1.74 um
Cw_d d 0 1f
.ends ft_core
