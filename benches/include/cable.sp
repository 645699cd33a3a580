* cable: 1 m of 50 ohm coax, 100 pF/m and 250 nH/m (5 ns), lumped as 10 sections of
* 25 nH, 0.03 ohm and 10 pF (bench model of the architecture).  Ports: near far vss.
.subckt cable near far vss
L1  near n1a 25n
R1  n1a  n1  0.03
C1  n1   vss 10p
L2  n1   n2a 25n
R2  n2a  n2  0.03
C2  n2   vss 10p
L3  n2   n3a 25n
R3  n3a  n3  0.03
C3  n3   vss 10p
L4  n3   n4a 25n
R4  n4a  n4  0.03
C4  n4   vss 10p
L5  n4   n5a 25n
R5  n5a  n5  0.03
C5  n5   vss 10p
L6  n5   n6a 25n
R6  n6a  n6  0.03
C6  n6   vss 10p
L7  n6   n7a 25n
R7  n7a  n7  0.03
C7  n7   vss 10p
L8  n7   n8a 25n
R8  n8a  n8  0.03
C8  n8   vss 10p
L9  n8   n9a 25n
R9  n9a  n9  0.03
C9  n9   vss 10p
L10 n9   n10a 25n
R10 n10a far 0.03
C10 far  vss 10p
.ends cable
