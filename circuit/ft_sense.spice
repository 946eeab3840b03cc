.subckt ft_sense ipd sense vss

* SENSE RESISTOR
* Six units of the threshold string (w=2u l=12.63u), so the trip current
* does not depend on the rppd sheet resistance.
XRs1 ipd ns1 vss rppd w=2u l=12.63u b=0
XRs2 ns1 ns2 vss rppd w=2u l=12.63u b=0
XRs3 ns2 ns3 vss rppd w=2u l=12.63u b=0
XRs4 ns3 ns4 vss rppd w=2u l=12.63u b=0
XRs5 ns4 ns5 vss rppd w=2u l=12.63u b=0
XRs6 ns5 vss vss rppd w=2u l=12.63u b=0

* LOW-PASS
* Rf carries no DC current, so its 13 minimum-width segments add no error.
XRf1 ipd nf1 vss rppd w=0.5u l=100u b=0                      ; 51 k a segment, 662 k in all
XRf2 nf1 nf2 vss rppd w=0.5u l=100u b=0
XRf3 nf2 nf3 vss rppd w=0.5u l=100u b=0
XRf4 nf3 nf4 vss rppd w=0.5u l=100u b=0
XRf5 nf4 nf5 vss rppd w=0.5u l=100u b=0
XRf6 nf5 nf6 vss rppd w=0.5u l=100u b=0
XRf7 nf6 nf7 vss rppd w=0.5u l=100u b=0
XRf8 nf7 nf8 vss rppd w=0.5u l=100u b=0
XRf9 nf8 nf9 vss rppd w=0.5u l=100u b=0
XRf10 nf9 nf10 vss rppd w=0.5u l=100u b=0
XRf11 nf10 nf11 vss rppd w=0.5u l=100u b=0
XRf12 nf11 nf12 vss rppd w=0.5u l=100u b=0
XRf13 nf12 sense vss rppd w=0.5u l=100u b=0
XCf sense vss cap_cmim w=25u l=25u                           ; 0.94 pF, 0.62 us with Rf at typical
.ends ft_sense
