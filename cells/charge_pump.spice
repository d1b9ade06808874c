* Charge pump with replica amplifier
.subckt charge_pump vdd vss icp_ref en preset up upb dn dnb out

* enable and preset polarity
xen_inv_p en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum size
xen_inv_n en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static, minimum size
xpreset_inv_p preset_b preset vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum size
xpreset_inv_n preset_b preset vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static, minimum size

* reference diode, 20 uA from icp_ref
xref_switch ref_s vss vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2
+ ad=2.32 as=4.64 pd=16.58 ps=33.16 $ copies the main enable switch
xref_diode icp_ref icp_ref ref_s vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2
+ ad=2.32 as=4.64 pd=16.58 ps=33.16 $ unit source, vdsat 0.17 V at 20 uA

* up source, ten units
xup_enable up_s en_b vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=0.15 nf=20
+ ad=23.2 as=25.52 pd=165.8 ps=182.4 $ 20 mV at 200 uA
xup_source up_d icp_ref up_s vdd sky130_fd_pr__pfet_01v8 w=160 l=1 nf=20
+ ad=23.2 as=25.52 pd=165.8 ps=182.4 $ ten units, 8 um fingers scale exactly in the models

* up steering
xup_on_n up_d up out vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=20
+ ad=2.9 as=3.19 pd=25.8 ps=28.38 $ 30 mV at 200 uA near either rail
xup_on_p up_d upb out vdd sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=20
+ ad=4.35 as=4.785 pd=35.8 ps=39.38 $ 1.5 um fingers, mid-rail path
xup_off_n up_d upb dump vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=20
+ ad=2.9 as=3.19 pd=25.8 ps=28.38 $ copies the output switch
xup_off_p up_d up dump vdd sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=20
+ ad=4.35 as=4.785 pd=35.8 ps=39.38 $ copies the output switch

* down sink, ten units
xdn_enable dn_s en vss vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=20
+ ad=17.4 as=19.14 pd=125.8 ps=138.4 $ 20 mV at 200 uA
xdn_sink dn_d sense dn_s vss sky130_fd_pr__nfet_01v8 w=120 l=1 nf=20
+ ad=17.4 as=19.14 pd=125.8 ps=138.4 $ ten units, 6 um fingers scale exactly in the models

* down steering
xdn_on_n dn_d dn out vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=20
+ ad=2.9 as=3.19 pd=25.8 ps=28.38 $ as the up switch
xdn_on_p dn_d dnb out vdd sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=20
+ ad=4.35 as=4.785 pd=35.8 ps=39.38 $ as the up switch
xdn_off_n dn_d dnb dump vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=20
+ ad=2.9 as=3.19 pd=25.8 ps=28.38 $ copies the output switch
xdn_off_p dn_d dn dump vdd sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=20
+ ad=4.35 as=4.785 pd=35.8 ps=39.38 $ copies the output switch

* replica branch, five units each side
xreplica_up_switch replica_up_s vss vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.15 nf=10
+ ad=11.6 as=13.92 pd=82.9 ps=99.48 $ half the main enable switch
xreplica_up replica_up_d icp_ref replica_up_s vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=10
+ ad=11.6 as=13.92 pd=82.9 ps=99.48 $ five units, half the mismatch of one against the ten main units
xreplica_up_on_n replica_up_d vdd replica vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=10
+ ad=1.45 as=1.74 pd=12.9 ps=15.48 $ half the main switch
xreplica_up_on_p replica_up_d vss replica vdd sky130_fd_pr__pfet_01v8 w=15 l=0.15 nf=10
+ ad=2.175 as=2.61 pd=17.9 ps=21.48 $ half
xreplica_dn_on_n replica_dn_d vdd replica vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=10
+ ad=1.45 as=1.74 pd=12.9 ps=15.48 $ half
xreplica_dn_on_p replica_dn_d vss replica vdd sky130_fd_pr__pfet_01v8 w=15 l=0.15 nf=10
+ ad=2.175 as=2.61 pd=17.9 ps=21.48 $ half
xreplica_dn replica_dn_d sense replica_dn_s vss sky130_fd_pr__nfet_01v8 w=60 l=1 nf=10
+ ad=8.7 as=10.44 pd=62.9 ps=75.48 $ five units, 100 uA
xreplica_dn_switch replica_dn_s vdd vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=10
+ ad=8.7 as=10.44 pd=62.9 ps=75.48 $ half the enable switch

* replica loop, replica node follows out
xreplica_amp vdd vss icp_ref tail_bias replica out sense pump_amplifier
xreplica_comp sense replica sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ Miller, 0.3 pF

* dump node follows out
* The idle up and down difference and each amplifier's offset set the dump node's offset from out, which the
* source drains carry onto out when they switch. Four constant-Gm amplifiers with large input pairs keep the
* random part small over the whole output range. Their output mirrors' drain voltages leave dump about 15 mV
* above out at 0.5 V and 12 mV below it at 1.3 V (tt).
xdump_amp1 vdd vss icp_ref steer out dump dump pump_dump_amplifier
xdump_amp2 vdd vss icp_ref steer out dump dump pump_dump_amplifier
xdump_amp3 vdd vss icp_ref steer out dump dump pump_dump_amplifier
xdump_amp4 vdd vss icp_ref steer out dump dump pump_dump_amplifier
xdump_cap dump vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ 4 pF takes the switching charge

* steering level, the common mode at which the amplifiers hand over from the p to the n pair
xsteer_source steer icp_ref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5 uA
xsteer_diode steer steer vss vss sky130_fd_pr__nfet_01v8 w=1 l=3
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long diode, about 0.95 V at 5 uA

* tail bias for the replica amplifier
xtail_mirror tail_bias icp_ref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5 uA
xtail_diode tail_bias tail_bias vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1
+ ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 5 uA, vdsat 0.1 V

* preset divider near mid supply
xpreset_top divider_top preset_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 $ divider switch, 45 uA
xpreset_r1 divider_top vcm vss sky130_fd_pr__res_high_po_0p35 l=18
xpreset_r2 vcm divider_bottom vss sky130_fd_pr__res_high_po_0p35 l=18
xpreset_bottom divider_bottom preset vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 $ divider switch, 45 uA

* preset switch
xpreset_n vcm preset out vss sky130_fd_pr__nfet_01v8 w=0.42 l=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel keeps standby leakage low
xpreset_p vcm preset_b out vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel, as the n side
.ends charge_pump

* rail-to-rail transconductor, current out of out rises with inp - inn
.subckt pump_amplifier vdd vss pbias nbias inp inn out

* n input pair
xn_tail n_common nbias vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1
+ ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 5 uA
xn_in_p n_left inp n_common vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 $ works with inputs above 0.7 V
xn_in_n n_right inn n_common vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches n_in_p
xn_load_l n_left n_left vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt keeps the pair in saturation at 1.5 V
xn_load_r n_right n_right vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as n_load_l
xn_source out n_left vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 to 1 copy
xn_turn n_turn_d n_right vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 to 1 copy
xn_turn_diode n_turn_d n_turn_d vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2.5 uA
xn_sink out n_turn_d vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 to 1 copy

* p input pair
xp_tail p_common pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5 uA
xp_in_p p_left inp p_common vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5
+ ad=2.32 as=2.32 pd=16.58 ps=16.58 $ works with inputs below 1.0 V
xp_in_n p_right inn p_common vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5
+ ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches p_in_p
xp_load_l p_left p_left vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt keeps the pair in saturation at 0.3 V
xp_load_r p_right p_right vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as p_load_l
xp_sink out p_left vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 to 1 copy
xp_turn p_turn_d p_right vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 to 1 copy
xp_turn_diode p_turn_d p_turn_d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2.5 uA
xp_source out p_turn_d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 to 1 copy
.ends pump_amplifier

* constant-Gm rail-to-rail transconductor, current out of out rises with inp - inn
.subckt pump_dump_amplifier vdd vss pbias steer inp inn out

* tail and steering
xp_tail p_common pbias vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1
+ ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 40 uA
xsteer_switch steer_d steer p_common vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=0.5
+ ad=18.56 as=18.56 pd=128.58 ps=128.58 $ twice an input, splits the tail evenly at the steering level
xsteer_diode steer_d steer_d vss vss sky130_fd_pr__nfet_01v8 w=16 l=1
+ ad=4.64 as=4.64 pd=32.58 ps=32.58 $ takes what the p pair leaves
xn_tail n_common steer_d vss vss sky130_fd_pr__nfet_01v8 w=16 l=1
+ ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 1 to 1, so the two pairs share 40 uA

* n input pair
xn_in_p n_left inp n_common vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5
+ ad=4.64 as=4.64 pd=32.58 ps=32.58 $ weak inversion, so Gm follows the current
xn_in_n n_right inn n_common vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5
+ ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches n_in_p
xn_load_l n_left n_left vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1
+ ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 0.1 V overdrive
xn_load_r n_right n_right vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1
+ ad=11.6 as=11.6 pd=80.58 ps=80.58 $ as n_load_l
xn_source out n_left vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1
+ ad=11.6 as=11.6 pd=80.58 ps=80.58 $ saturated with out at 1.5 V
xn_turn n_turn_d n_right vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1
+ ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 1 to 1 copy
xn_turn_diode n_turn_d n_turn_d vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1
+ ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 0.1 V overdrive
xn_sink out n_turn_d vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1
+ ad=4.64 as=4.64 pd=32.58 ps=32.58 $ saturated with out at 0.3 V

* p input pair
xp_in_p p_left inp p_common vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5
+ ad=9.28 as=9.28 pd=64.58 ps=64.58 $ weak inversion, as the n pair
xp_in_n p_right inn p_common vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5
+ ad=9.28 as=9.28 pd=64.58 ps=64.58 $ matches p_in_p
xp_load_l p_left p_left vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1
+ ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 0.1 V overdrive
xp_load_r p_right p_right vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1
+ ad=4.64 as=4.64 pd=32.58 ps=32.58 $ as p_load_l
xp_sink out p_left vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1
+ ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 1 to 1 copy
xp_turn p_turn_d p_right vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1
+ ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 1 to 1 copy
xp_turn_diode p_turn_d p_turn_d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1
+ ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 0.1 V overdrive
xp_source out p_turn_d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1
+ ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 1 to 1 copy
.ends pump_dump_amplifier
