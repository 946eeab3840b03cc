.subckt ft_step a b
* DEVICES
XRa a b vss rhigh w=1u l=10u b=0
.ends ft_step
