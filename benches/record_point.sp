* values at the transient's first point, which is the RECORD operating point (runs after the transient)
.control
let vddd_level = v(vddd)[0]
let op_vout = v(vout)[0]
let op_en_bias = v(en_bias)[0]
let op_en_amp = v(en_amp)[0]
let op_hold = v(hold)[0]
let op_fast = v(fast)[0]
let op_dis = v(dis)[0]
let op_stim_en = v(stim_en)[0]
echo "vddd $&vddd_level" >> values.txt
echo "vout_settled $&op_vout" >> values.txt
echo "op_en_bias $&op_en_bias" >> values.txt
echo "op_en_amp $&op_en_amp" >> values.txt
echo "op_hold $&op_hold" >> values.txt
echo "op_fast $&op_fast" >> values.txt
echo "op_dis $&op_dis" >> values.txt
echo "op_stim_en $&op_stim_en" >> values.txt
.endc
