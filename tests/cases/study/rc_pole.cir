* RC stand-in for the mirror node: 1 kOhm and 3.183099 pF, pole at 50.00 MHz
Vin in 0 DC 0 AC 1
R1 in dp 1k
C1 dp 0 3.183099p
Iprobe 0 dp DC 0 AC 0
