.subckt ft_sense a b
* DEVICES
XRa a b vss rppd w=1u l=10u b=0
XCf a vss cap_cmim w=10u l=10u
.ends ft_sense
