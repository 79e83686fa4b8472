.subckt pudrix_buffer INP INN OUTP OUTN BIAS2 POWERUP VDD VSS

* emitter followers
XQP COLLECTORP INP OUTP VSS npn13G2 Nx=1 ; 400 uA near the ft peak, least input capacitance
XQN COLLECTORN INN OUTN VSS npn13G2 Nx=1

* collector cascodes
* Each cascode has gate and drain on VDD, so the collector sits one body-affected
* VGS below VDD and the follower stays under 1 V collector-emitter.
XMCP VDD VDD COLLECTORP VSS sg13_hv_nmos w=160u l=0.45u ng=16 as=38.4p ad=38.4p ps=167.68u pd=167.68u ; wide for a low vgs despite body effect
XMCN VDD VDD COLLECTORN VSS sg13_hv_nmos w=160u l=0.45u ng=16 as=38.4p ad=38.4p ps=167.68u pd=167.68u

* sinks, four units a side
XMSP1 OUTP BIAS2 SINKP1 VSS sg13_hv_nmos w=32u l=2u ng=4 as=7.68p ad=7.68p ps=33.92u pd=33.92u ; sink unit, 100 uA at typical
XRSP1 SINKP1 VSS VSS rppd w=2u l=14u
XMSP2 OUTP BIAS2 SINKP2 VSS sg13_hv_nmos w=32u l=2u ng=4 as=7.68p ad=7.68p ps=33.92u pd=33.92u
XRSP2 SINKP2 VSS VSS rppd w=2u l=14u
XMSP3 OUTP BIAS2 SINKP3 VSS sg13_hv_nmos w=32u l=2u ng=4 as=7.68p ad=7.68p ps=33.92u pd=33.92u
XRSP3 SINKP3 VSS VSS rppd w=2u l=14u
XMSP4 OUTP BIAS2 SINKP4 VSS sg13_hv_nmos w=32u l=2u ng=4 as=7.68p ad=7.68p ps=33.92u pd=33.92u
XRSP4 SINKP4 VSS VSS rppd w=2u l=14u
XMSN1 OUTN BIAS2 SINKN1 VSS sg13_hv_nmos w=32u l=2u ng=4 as=7.68p ad=7.68p ps=33.92u pd=33.92u
XRSN1 SINKN1 VSS VSS rppd w=2u l=14u
XMSN2 OUTN BIAS2 SINKN2 VSS sg13_hv_nmos w=32u l=2u ng=4 as=7.68p ad=7.68p ps=33.92u pd=33.92u
XRSN2 SINKN2 VSS VSS rppd w=2u l=14u
XMSN3 OUTN BIAS2 SINKN3 VSS sg13_hv_nmos w=32u l=2u ng=4 as=7.68p ad=7.68p ps=33.92u pd=33.92u
XRSN3 SINKN3 VSS VSS rppd w=2u l=14u
XMSN4 OUTN BIAS2 SINKN4 VSS sg13_hv_nmos w=32u l=2u ng=4 as=7.68p ad=7.68p ps=33.92u pd=33.92u
XRSN4 SINKN4 VSS VSS rppd w=2u l=14u

* outputs held at VDD in power-down
* A pull-down here would draw VDD current through the cells' junctions, so the outputs go to VDD,
* above the followers' bases, which turns the followers off with their cascodes still on.
XMOFFP OUTP POWERUP VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.24p ad=0.24p ps=1.48u pd=1.48u ; least drain load on the output
XMOFFN OUTN POWERUP VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.24p ad=0.24p ps=1.48u pd=1.48u

* wire loads
CwINP INP VSS 3f
CwINN INN VSS 3f
CwOUTP OUTP VSS 10f ; route to the output pad
CwOUTN OUTN VSS 10f
CwBIAS2 BIAS2 VSS 5f

.ends pudrix_buffer
