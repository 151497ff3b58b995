# TDC: select gate remembered the last cycle

In the select gate the direct PMOS sat at the rail and the hold PMOS at the output. After a released cycle the node between them floated at about 0.4 V, and after a held cycle at VDD. The next released edge shared that charge with the output, so the direct branch was faster or slower by about 12 ps depending on the cycle before. In a schematic dev run at typ, e = 29 ps gave code 131 after e = 29 ps and 135 after e = -600 ps.

We swapped the two devices, so the hold PMOS is at the rail. The middle node is pulled to VDD as soon as the compare releases the path, before the direct edge arrives, and the two cases gave the same code.
