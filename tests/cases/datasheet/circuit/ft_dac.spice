.subckt ft_dac a b
* DEVICES
XMa d g s b sg13_lv_nmos w=1u
+ l=1u
.ends ft_dac
