# Device cells of int_core from the kit's generator, written to build/gds/devices (make layout)

# Gates are contacted at the bottom only and every guard ring gets first
# metal on its bottom bar, so the drawing script finds each terminal by
# its position: drains and sources up, gate and body down, or the other way
# round in a flipped cell (name ending in _t). The generator's
# w is the width of one finger, and a name gives type (n, nl for lvt, p,
# pl), finger width, length and fingers.
proc device {name type args} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$type {*}$args topc 0 botc 1 viagb 100]
    cellname rename $cell $name
    load $name
    gds write build/gds/devices/$name.gds
}
proc flipped {name type args} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$type {*}$args topc 1 botc 0 viagt 100 viagb 0]
    cellname rename $cell $name
    load $name
    gds write build/gds/devices/$name.gds
}
proc resistor {name length} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 w 0.35 l $length viagb 100]
    cellname rename $cell $name
    load $name
    gds write build/gds/devices/$name.gds
}
proc capacitor {name side} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $side l $side]
    cellname rename $cell $name
    load $name
    gds write build/gds/devices/$name.gds
}
file mkdir build/gds/devices

# cmfb
device n_w4_l1_f2 nfet_01v8 w 4 l 1 nf 2
device n_w4_l1_f4 nfet_01v8 w 4 l 1 nf 4
device nl_w4_l1_f2 nfet_01v8_lvt w 4 l 1 nf 2
device p_w4p8_l0p5_f2 pfet_01v8 w 4.8 l 0.5 nf 2
resistor r_18p4 18.4
resistor r_3p3 3.3
capacitor c_15p7 15.7

# az_servo
device n_w1_l0p15_f1 nfet_01v8 w 1 l 0.15 nf 1
device p_w2_l0p15_f1 pfet_01v8 w 2 l 0.15 nf 1
device nl_w2_l1_f1 nfet_01v8_lvt w 2 l 1 nf 1
device n_w4p4_l1_f8 nfet_01v8 w 4.4 l 1 nf 8
device n_w1p6_l1_f2 nfet_01v8 w 1.6 l 1 nf 2
device nl_w1_l0p15_f1 nfet_01v8_lvt w 1 l 0.15 nf 1
device n_w1_l2_f1 nfet_01v8 w 1 l 2 nf 1
device p_w2_l2_f1 pfet_01v8 w 2 l 2 nf 1
device n_w6_l0p15_f1 nfet_01v8 w 6 l 0.15 nf 1
device nl_w3_l1_f2 nfet_01v8_lvt w 3 l 1 nf 2
device nl_w3_l1_f8 nfet_01v8_lvt w 3 l 1 nf 8
device p_w3_l1_f4 pfet_01v8 w 3 l 1 nf 4
device p_w3_l1_f2 pfet_01v8 w 3 l 1 nf 2
resistor r_14p3 14.3
capacitor c_31p5 31.5

# gm_int
flipped n_w1_l0p15_f1_t nfet_01v8 w 1 l 0.15 nf 1
flipped p_w2_l0p15_f1_t pfet_01v8 w 2 l 0.15 nf 1
flipped n_w2_l0p15_f1_t nfet_01v8 w 2 l 0.15 nf 1
flipped p_w4_l0p15_f1_t pfet_01v8 w 4 l 0.15 nf 1
device n_w2_l0p15_f1 nfet_01v8 w 2 l 0.15 nf 1
device n_w4_l0p15_f1 nfet_01v8 w 4 l 0.15 nf 1
device p_w4_l0p15_f1 pfet_01v8 w 4 l 0.15 nf 1
device p_w8_l0p15_f1 pfet_01v8 w 8 l 0.15 nf 1
device pl_w8_l0p35_f1 pfet_01v8_lvt w 8 l 0.35 nf 1
device nl_w8_l0p15_f1 nfet_01v8_lvt w 8 l 0.15 nf 1
device n_w4_l1_f1 nfet_01v8 w 4 l 1 nf 1
device p_w4p8_l0p5_f1 pfet_01v8 w 4.8 l 0.5 nf 1
device pl_w5p33_l1_f1 pfet_01v8_lvt w 5.33 l 1 nf 1
device pl_w1p07_l1_f1 pfet_01v8_lvt w 1.07 l 1 nf 1
device n_w2p67_l1_f1 nfet_01v8 w 2.67 l 1 nf 1
device n_w1_l2p5_f1 nfet_01v8 w 1 l 2.5 nf 1
device nl_w2p5_l0p5_f1 nfet_01v8_lvt w 2.5 l 0.5 nf 1
device p_w9p6_l0p5_f4 pfet_01v8 w 9.6 l 0.5 nf 4
device p_w9p6_l0p5_f2 pfet_01v8 w 9.6 l 0.5 nf 2
device n_w4_l1_f3 nfet_01v8 w 4 l 1 nf 3
device pl_w8_l1_f2 pfet_01v8_lvt w 8 l 1 nf 2
device nl_w2_l0p15_f1 nfet_01v8_lvt w 2 l 0.15 nf 1
device pl_w4_l0p35_f1 pfet_01v8_lvt w 4 l 0.35 nf 1
device nl_w0p42_l0p15_f1 nfet_01v8_lvt w 0.42 l 0.15 nf 1
device n_w2_l1_f1 nfet_01v8 w 2 l 1 nf 1
device pl_w2_l1_f1 pfet_01v8_lvt w 2 l 1 nf 1
resistor r_14p2 14.2
resistor r_26p875 26.875
capacitor c_4 4
capacitor c_44p5 44.5

quit -noprompt
