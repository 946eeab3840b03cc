.subckt ft_out a b
* DEVICES
XMa d g s b sg13_lv_nmos w=1000n l=1u m=2
.ends ft_out
