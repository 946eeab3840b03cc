.subckt ft_bias a b
* DEVICES
XMa d g s b sg13_lv_nmos w=1u l=1u
XMb d g s b sg13_lv_pmos w=2u l=1u ng=2
.ends ft_bias
