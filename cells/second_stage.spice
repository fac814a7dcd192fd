* zamreg second stage: NMOS transconductor, PMOS mirror into PG
.subckt second_stage VIN VSS N1 PG IB_SS

* gm stage
* Same L and current density as the amplifier's mirror (2 x W at 2 x current), so N1 = N1D in balance.
XMN3 D3 N1 VSS VSS sg13_hv_nmos w=20u l=1u ng=2

* mirror to PG, 1:3
XMP3 D3 D3 VIN VIN sg13_hv_pmos w=10u l=0.5u ng=1
XMP4 PG D3 VIN VIN sg13_hv_pmos w=30u l=0.5u ng=3

* PG sink, 15 uA of the 30 uA (the damping stage sinks the rest)
XMP6 IB_SS IB_SS VIN VIN sg13_hv_pmos w=10u l=2u ng=1
XMP7 D6 IB_SS VIN VIN sg13_hv_pmos w=10u l=2u ng=1
XMN6 D6 D6 VSS VSS sg13_hv_nmos w=4u l=1u ng=1
XMN5 PG D6 VSS VSS sg13_hv_nmos w=12u l=1u ng=2

* no estimated wire loads: the core is drawn, and its extraction carries them
.ends second_stage
