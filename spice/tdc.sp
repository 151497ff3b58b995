* TDC: coarse section (sign compare and four binary-search stages) and vernier section
* (four vernier stages and done), joined here so that the vernier can be drawn alone.
* q8 is the sign compare, q0 the last vernier compare; done is high once q0 has resolved.
* Every output is latched while ref is low, for the logic's capture on the falling edge.

.subckt tdc ref div q8 q7 q6 q5 q4 q3 q2 q1 q0 done vdd vss
xcoarse ref div r4 d4 h4r h4d en enb q8 q7 q6 q5 q4 vdd vss tdc_coarse
xvernier r4 d4 h4r h4d en enb q3 q2 q1 q0 done vdd vss tdc_vernier
.ends tdc
