* Bench drive of the channel controls through kit buffers on VDDL

xbufPd pd_l pd_s vddl 0 sg13g2_buf_1
xbufRst rst_l rst_s vddl 0 sg13g2_buf_1
xbufSh1 sh1_l sh1_s vddl 0 sg13g2_buf_1
xbufSh2 sh2_l sh2_s vddl 0 sg13g2_buf_1
xbufTst tst_l tst_s vddl 0 sg13g2_buf_1
xbufArm arm_l arm_s vddl 0 sg13g2_buf_1

* gain set by the deck
vhg hg_l 0 {gain_level}

* idle plates on vtl or vctr, set by the deck
vctr ctr_l 0 {ctr_level}
