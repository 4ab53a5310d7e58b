* Auto-zeroed latched comparator
.subckt comparator vdd vsw vdd_logic vss inp inn en enb az azb latch latchb out ib

* Only enb gates the bias. Pins en and latchb are kept for the interface and are not connected inside.

* bias diode and enable switch
xdiode pbias pbias vdd vdd sg13_hv_pmos w=4u l=8u  ; 1 uA, long for tail match

* Open the bias path with a PMOS alone. An NMOS here would see 3.6 V gate to drain once pbias floats up to VDD.
xenable pbias enb ib vdd sg13_hv_pmos w=2u l=0.5u  ; gate at VSW when off leaves under 0.25 V of VSG across diode and switch each

* preamp tail
xtail tail pbias vdd vdd sg13_hv_pmos w=2u l=8u  ; 0.5 uA, half the diode, so the gain stage gets the other half

* hold the idle tail
* While the comparator is off pbias floats near VDD and the tail would leak to
* ground, leaving 3.2 V across the tail gate and drain at 3.6 V. This keeper
* holds the tail a threshold below VDD_LOGIC, under the input pair's turn-on,
* and is off while the biased tail sits at 1.2 V or more.
xtail_keep vdd vdd_logic tail vss sg13_hv_nmos w=0.5u l=4u  ; weak, draws nothing in operation

* preamp input pair
xinput_p preamp_n inp tail tail sg13_hv_pmos w=20u l=1u  ; weak inversion for gm, body at source
xinput_n preamp_p inn tail tail sg13_hv_pmos w=20u l=1u  ; weak inversion for gm, body at source

* preamp loads, fourteen units a side
xload_p1 preamp_p load_p1 vss rhigh w=1u l=135u  ; 200 kohm unit, 2.8 Mohm drops 0.7 V at 0.25 uA as 1.4 Mohm did at 0.5 uA, so the gain stays
xload_p2 load_p1 load_p2 vss rhigh w=1u l=135u  ; unit
xload_p3 load_p2 load_p3 vss rhigh w=1u l=135u  ; unit
xload_p4 load_p3 load_p4 vss rhigh w=1u l=135u  ; unit
xload_p5 load_p4 load_p5 vss rhigh w=1u l=135u  ; unit
xload_p6 load_p5 load_p6 vss rhigh w=1u l=135u  ; unit
xload_p7 load_p6 load_p7 vss rhigh w=1u l=135u  ; unit
xload_p8 load_p7 load_p8 vss rhigh w=1u l=135u  ; unit
xload_p9 load_p8 load_p9 vss rhigh w=1u l=135u  ; unit
xload_p10 load_p9 load_p10 vss rhigh w=1u l=135u  ; unit
xload_p11 load_p10 load_p11 vss rhigh w=1u l=135u  ; unit
xload_p12 load_p11 load_p12 vss rhigh w=1u l=135u  ; unit
xload_p13 load_p12 load_p13 vss rhigh w=1u l=135u  ; unit
xload_p14 load_p13 vss vss rhigh w=1u l=135u  ; unit
xload_n1 preamp_n load_n1 vss rhigh w=1u l=135u  ; unit
xload_n2 load_n1 load_n2 vss rhigh w=1u l=135u  ; unit
xload_n3 load_n2 load_n3 vss rhigh w=1u l=135u  ; unit
xload_n4 load_n3 load_n4 vss rhigh w=1u l=135u  ; unit
xload_n5 load_n4 load_n5 vss rhigh w=1u l=135u  ; unit
xload_n6 load_n5 load_n6 vss rhigh w=1u l=135u  ; unit
xload_n7 load_n6 load_n7 vss rhigh w=1u l=135u  ; unit
xload_n8 load_n7 load_n8 vss rhigh w=1u l=135u  ; unit
xload_n9 load_n8 load_n9 vss rhigh w=1u l=135u  ; unit
xload_n10 load_n9 load_n10 vss rhigh w=1u l=135u  ; unit
xload_n11 load_n10 load_n11 vss rhigh w=1u l=135u  ; unit
xload_n12 load_n11 load_n12 vss rhigh w=1u l=135u  ; unit
xload_n13 load_n12 load_n13 vss rhigh w=1u l=135u  ; unit
xload_n14 load_n13 vss vss rhigh w=1u l=135u  ; unit

* offset storage
xstore_p sample_p preamp_p cap_cmim w=9u l=9u  ; 0.12 pF, five time constants of the 2.8 Mohm load in the 2 us auto-zero
xstore_n sample_n preamp_n cap_cmim w=9u l=9u  ; 0.12 pF, bottom plate on the preamp side

* auto-zero switches, gain pair as diodes
* Each switch ties a gain-pair gate to its own drain, so the gain stage's
* offset is stored on the storage capacitors with the preamp's and the
* latch sees about one gain-stage offset instead of its gain times that.
xzero_pn sample_p az gain_n vss sg13_hv_nmos w=1u l=0.6u  ; small, matched charge injection
xzero_pp sample_p azb gain_n vsw sg13_hv_pmos w=1u l=0.5u  ; small, matched charge injection
xzero_nn sample_n az gain_p vss sg13_hv_nmos w=1u l=0.6u  ; small, matched charge injection
xzero_np sample_n azb gain_p vsw sg13_hv_pmos w=1u l=0.5u  ; small, matched charge injection

* gain stage between storage and latch
* With the latch on the floating storage nodes, its rising tail kicked them
* by 0.4 V and its own offset divided only by the preamp gain, so 0.5 mV
* inputs failed on some mismatch seeds. This stage shields the storage nodes,
* and its offset is stored through the diode connection above.
xtail2 tail2 pbias vdd vdd sg13_hv_pmos w=2u l=8u  ; 0.5 uA, half the diode
xtail2_keep vdd vdd_logic tail2 vss sg13_hv_nmos w=0.5u l=4u  ; holds the idle tail as xtail_keep does
xgain_p gain_n sample_p tail2 tail2 sg13_hv_pmos w=10u l=2u  ; 1 mV threshold sigma, stored in auto-zero
xgain_n gain_p sample_n tail2 tail2 sg13_hv_pmos w=10u l=2u  ; body at source

* gain stage loads, thirteen units a side
xsecond_p1 gain_p second_p1 vss rhigh w=1u l=270u  ; 400 kohm unit, 5.2 Mohm sets the latch input near 1.2 V at tt, as before
xsecond_p2 second_p1 second_p2 vss rhigh w=1u l=270u  ; unit
xsecond_p3 second_p2 second_p3 vss rhigh w=1u l=270u  ; unit
xsecond_p4 second_p3 second_p4 vss rhigh w=1u l=270u  ; unit
xsecond_p5 second_p4 second_p5 vss rhigh w=1u l=270u  ; unit
xsecond_p6 second_p5 second_p6 vss rhigh w=1u l=270u  ; unit
xsecond_p7 second_p6 second_p7 vss rhigh w=1u l=270u  ; unit
xsecond_p8 second_p7 second_p8 vss rhigh w=1u l=270u  ; unit
xsecond_p9 second_p8 second_p9 vss rhigh w=1u l=270u  ; unit
xsecond_p10 second_p9 second_p10 vss rhigh w=1u l=270u  ; unit
xsecond_p11 second_p10 second_p11 vss rhigh w=1u l=270u  ; unit
xsecond_p12 second_p11 second_p12 vss rhigh w=1u l=270u  ; unit
xsecond_p13 second_p12 vss vss rhigh w=1u l=270u  ; unit
xsecond_n1 gain_n second_n1 vss rhigh w=1u l=270u  ; unit
xsecond_n2 second_n1 second_n2 vss rhigh w=1u l=270u  ; unit
xsecond_n3 second_n2 second_n3 vss rhigh w=1u l=270u  ; unit
xsecond_n4 second_n3 second_n4 vss rhigh w=1u l=270u  ; unit
xsecond_n5 second_n4 second_n5 vss rhigh w=1u l=270u  ; unit
xsecond_n6 second_n5 second_n6 vss rhigh w=1u l=270u  ; unit
xsecond_n7 second_n6 second_n7 vss rhigh w=1u l=270u  ; unit
xsecond_n8 second_n7 second_n8 vss rhigh w=1u l=270u  ; unit
xsecond_n9 second_n8 second_n9 vss rhigh w=1u l=270u  ; unit
xsecond_n10 second_n9 second_n10 vss rhigh w=1u l=270u  ; unit
xsecond_n11 second_n10 second_n11 vss rhigh w=1u l=270u  ; unit
xsecond_n12 second_n11 second_n12 vss rhigh w=1u l=270u  ; unit
xsecond_n13 second_n12 vss vss rhigh w=1u l=270u  ; unit

* latch tail and inputs
xlatch_tail latch_tail latch vss vss sg13_hv_nmos w=2u l=2u  ; slow discharge gives the input pair time to integrate
xlatch_p stage_n gain_p latch_tail vss sg13_hv_nmos w=12u l=1u  ; 2 mV threshold sigma, divided by both stages
xlatch_n stage_p gain_n latch_tail vss sg13_hv_nmos w=12u l=1u  ; 2 mV threshold sigma, divided by both stages

* regenerative pairs
xcross_np decide_n decide_p stage_n vss sg13_hv_nmos w=4u l=1u  ; area for offset
xcross_nn decide_p decide_n stage_p vss sg13_hv_nmos w=4u l=1u  ; area for offset
xcross_pp decide_n decide_p vsw vsw sg13_hv_pmos w=4u l=1u  ; area for offset
xcross_pn decide_p decide_n vsw vsw sg13_hv_pmos w=4u l=1u  ; area for offset

* precharge while latch is low
xreset_dn decide_n latch vsw vsw sg13_hv_pmos w=1u l=0.5u  ; precharge
xreset_dp decide_p latch vsw vsw sg13_hv_pmos w=1u l=0.5u  ; precharge
xreset_sn stage_n latch vsw vsw sg13_hv_pmos w=0.5u l=2u  ; slow, so the stage rise kicks the decision nodes only 0.16 V above VSW
xreset_sp stage_p latch vsw vsw sg13_hv_pmos w=0.5u l=2u  ; slow, so the stage rise kicks the decision nodes only 0.16 V above VSW

* buffer the latch outputs
xbuffer_pn set decide_n vss vss sg13_hv_nmos w=1u l=0.6u  ; equal loads on both outputs, so the held state cannot bias the latch
xbuffer_pp set decide_n vsw vsw sg13_hv_pmos w=1u l=0.5u
xbuffer_nn reset decide_p vss vss sg13_hv_nmos w=1u l=0.6u
xbuffer_np reset decide_p vsw vsw sg13_hv_pmos w=1u l=0.5u

* hold the decision, NOR pair on VSW
xhold_pa hold_p reset vss vss sg13_hv_nmos w=1u l=0.6u
xhold_pb hold_p hold_n vss vss sg13_hv_nmos w=1u l=0.6u
xhold_pc hold_p hold_n hold_pm vsw sg13_hv_pmos w=1u l=0.5u
xhold_pd hold_pm reset vsw vsw sg13_hv_pmos w=1u l=0.5u
xhold_na hold_n set vss vss sg13_hv_nmos w=1u l=0.6u
xhold_nb hold_n hold_p vss vss sg13_hv_nmos w=1u l=0.6u
xhold_nc hold_n hold_p hold_nm vsw sg13_hv_pmos w=1u l=0.5u
xhold_nd hold_nm set vsw vsw sg13_hv_pmos w=1u l=0.5u
xhold_clear hold_p enb vss vss sg13_hv_nmos w=1u l=0.6u  ; clears the held bit while off, so the pair never starts metastable

* shift down to VDD_LOGIC
xshift_n shifted hold_p vss vss sg13_hv_nmos w=1u l=0.6u  ; gate sees VSW
xshift_p shifted hold_p vdd_logic vdd_logic sg13_hv_pmos w=4u l=0.5u  ; HV device, its gate reaches VSW above its source
xbuffer out shifted vdd_logic vss sg13g2_inv_1

* wire loads
xwire_inp inp vss cparasitic c=5f
xwire_inn inn vss cparasitic c=5f
xwire_pbias pbias vss cparasitic c=5f
xwire_tail tail vss cparasitic c=5f
xwire_preamp_p preamp_p vss cparasitic c=5f
xwire_preamp_n preamp_n vss cparasitic c=5f
xwire_sample_p sample_p vss cparasitic c=3f
xwire_sample_n sample_n vss cparasitic c=3f
xwire_tail2 tail2 vss cparasitic c=3f
xwire_gain_p gain_p vss cparasitic c=3f
xwire_gain_n gain_n vss cparasitic c=3f
xwire_decide_p decide_p vss cparasitic c=2f
xwire_decide_n decide_n vss cparasitic c=2f
xwire_out out vss cparasitic c=5f
.ends comparator
