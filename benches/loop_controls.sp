* static control levels for a block-level loop, each from the logic supply through 2 kohm and a level shifter
.subckt loop_controls bias bias_n amp amp_n hold hold_n fast fast_n dis dis_n vdd vddd vss
+ bias_on=1 amp_on=1 hold_on=0 fast_on=0 dis_on=0
Vbias in_bias vss {bias_on * vddd}
Vamp in_amp vss {amp_on * vddd}
Vhold in_hold vss {hold_on * vddd}
Vfast in_fast vss {fast_on * vddd}
Vdis in_dis vss {dis_on * vddd}
Rbias in_bias bias_in 2k
Ramp in_amp amp_in 2k
Rhold in_hold hold_in 2k
Rfast in_fast fast_in 2k
Rdis in_dis dis_in 2k
XLS1 bias_in bias bias_n vddd vdd vss level_shifter
XLS2 amp_in amp amp_n vddd vdd vss level_shifter
XLS3 hold_in hold hold_n vddd vdd vss level_shifter
XLS4 fast_in fast fast_n vddd vdd vss level_shifter
XLS5 dis_in dis dis_n vddd vdd vss level_shifter
.ends loop_controls
