* Aarix hold reference: always-on current for the input hold

.subckt hold_reference ib_hold vdd vss

* beta multiplier
XMN1 beta_n beta_n vss vss sg13_lv_nmos w=4u l=1u as=1.2p ad=1.2p ps=8.6u pd=8.6u
XMN2 beta_drain beta_n beta_source vss sg13_lv_nmos w=32u l=1u ng=8 as=4.8p ad=4.8p ps=36u pd=36u
XR1 beta_source vss vss rppd w=0.5u l=1200u
XMP1 beta_n beta_drain vdd vdd sg13_lv_pmos w=2u l=4u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMP2 beta_drain beta_drain vdd vdd sg13_lv_pmos w=2u l=4u as=0.6p ad=0.6p ps=4.6u pd=4.6u

* start-up
XMS1 startup vss vdd vdd sg13_lv_pmos w=0.15u l=100u as=0.045p ad=0.045p ps=0.9u pd=0.9u
XMS2 startup beta_n vss vss sg13_lv_nmos w=16u l=1u ng=4 as=2.4p ad=2.4p ps=18u pd=18u
XMS3 beta_drain startup beta_n vss sg13_lv_nmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* vgs over rppd
XMP3 ctat_gate beta_drain vdd vdd sg13_lv_pmos w=2u l=4u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMA ctat_gate ctat_source vss vss sg13_lv_nmos w=4u l=1u as=1.2p ad=1.2p ps=8.6u pd=8.6u
XMB ctat_p ctat_gate ctat_source vss sg13_lv_nmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XR2 ctat_source vss vss rppd w=0.5u l=6000u
XMP4 ctat_p ctat_p vdd vdd sg13_lv_pmos w=2u l=4u as=0.6p ad=0.6p ps=4.6u pd=4.6u

* mix and output
* Four parts of the Vgs-over-rppd current to one of the beta multiplier's make the hold current fall at the
* fast corner as M1's density does, which keeps the held input within a few mV of its active level.
XMO1 mix beta_drain vdd vdd sg13_lv_pmos w=1u l=4u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMO2 mix ctat_p vdd vdd sg13_lv_pmos w=4u l=4u ng=4 as=0.6p ad=0.6p ps=5.2u pd=5.2u
* The diode is 1.5% narrower than a unit, which lowers the held input by about 0.6 mV and centres the wake-up
* baseline shift between the hot and cold corners.
XMH1 mix mix vss vss sg13_lv_nmos w=0.985u l=4u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMH2 ib_hold mix vss vss sg13_lv_nmos w=7u l=4u ng=7 as=1.05p ad=1.05p ps=8.8u pd=8.8u

.ends hold_reference
