# TDC: the delay select came after the earlier edge

The first binary-search stages chose between a direct and a delayed branch with a pass-gate mux whose select came from the compare's set-reset latch. In a typ run at e = +300 ps the sign compare set its latch 142 ps after ref, while the earlier edge reached the mux of the next stage after only 122 ps. The edge went through the branch chosen in the previous cycle, so codes near zero and after every change of sign were wrong, and the transfer had flat steps of about 100 ps.

The select has to be known before the earlier edge arrives, and a latch that keeps the last cycle's choice is wrong whenever the sign changes.

We now make the delayed branch the default for both paths and let the compare release the direct branch of the later path only. Each stage ends in an OAI gate (tdc_select) whose output rises at the first of the delayed edge and the direct edge, and the direct edge counts only once its hold input is low. The earlier edge then never waits for a decision, and the later edge has its own lead plus the pipe delay to wait for the release. The vernier stages use the same rule with a load that the release switches off.
