* Bank of the six MSB pair drivers, drawn as one cell
.subckt msbdrv b8ap b8bn b8an b8bp b7ap b7bn b7an b7bp b6ap b6bn b6an b6bp
+ dp8 dn8 dp7 dn7 dp6 dn6 mp8 mn8 mp7 mn7 mp6 mn6 ga1 ga2 nf pdb r1 r2 vref vddl vdd vss
* xKs, driven by dac_s[K], moves side s's A half of CK and the other side's B half
* k = 4 for C8, 2 for C7, 1 for C6
x8p b8ap b8bn dp8 mp8 ga1 ga2 nf pdb r1 r2 vref vddl vdd vss msbpair k=4
x8n b8an b8bp dn8 mn8 ga1 ga2 nf pdb r1 r2 vref vddl vdd vss msbpair k=4
x7p b7ap b7bn dp7 mp7 ga1 ga2 nf pdb r1 r2 vref vddl vdd vss msbpair k=2
x7n b7an b7bp dn7 mn7 ga1 ga2 nf pdb r1 r2 vref vddl vdd vss msbpair k=2
x6p b6ap b6bn dp6 mp6 ga1 ga2 nf pdb r1 r2 vref vddl vdd vss msbpair k=1
x6n b6an b6bp dn6 mn6 ga1 ga2 nf pdb r1 r2 vref vddl vdd vss msbpair k=1
.ends msbdrv
