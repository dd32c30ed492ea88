.subckt comparator_edge inp inn eval pre_n vbias trim0 trim1 trim2 trim3 out outb vdda vssa
* The +7 LSB threshold comes mostly from a 1:10 width ratio, with 6 fF of
* fixed capacitance on the narrow side, because more capacitance there slows
* the decision at ss_cold. A 12 um tail gives it 1.5 times the current of the
* inner comparators for the same reason.
XCORE inp inn eval pre_n vbias trim0 trim1 trim2 trim3 out outb vdda vssa comparator
+ w_inp=1.09 w_inn=10.91 c_fix_p=3 unit_l=0.232 w_tail=12
.ends comparator_edge
