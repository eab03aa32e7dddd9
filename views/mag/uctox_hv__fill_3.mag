magic
tech sky130A
magscale 1 2
timestamp 1577836800
<< checkpaint >>
rect -1260 -1308 1548 2122
<< nwell >>
rect 0 303 288 852
<< pwell >>
rect 0 0 288 303
<< locali >>
rect 0 797 31 831
rect 65 797 127 831
rect 161 797 223 831
rect 257 797 288 831
rect 0 -17 31 17
rect 65 -17 127 17
rect 161 -17 223 17
rect 257 -17 288 17
<< viali >>
rect 31 797 65 831
rect 127 797 161 831
rect 223 797 257 831
rect 31 -17 65 17
rect 127 -17 161 17
rect 223 -17 257 17
<< metal1 >>
rect 0 831 288 862
rect 0 797 31 831
rect 65 797 127 831
rect 161 797 223 831
rect 257 797 288 831
rect 0 766 288 797
rect 0 17 288 48
rect 0 -17 31 17
rect 65 -17 127 17
rect 161 -17 223 17
rect 257 -17 288 17
rect 0 -48 288 -17
<< labels >>
flabel metal1 s 0 -48 288 48 0 FreeSans 224 0 0 0 VGND
port 1 nsew ground bidirectional
flabel metal1 s 0 766 288 862 0 FreeSans 224 0 0 0 VPWR
port 4 nsew power bidirectional
flabel nwell s 0 303 288 814 0 FreeSans 1344 0 0 0 VPB
port 3 nsew power bidirectional
flabel pwell s 0 0 288 303 0 FreeSans 1600 0 0 0 VNB
port 2 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 288 814
string LEFclass CORE SPACER
string LEFsite uctox_hv_site
string LEFsymmetry X Y
string MASKHINTS_HVI 0 0 288 852
string MASKHINTS_HVNTM 0 70 288 303
string MASKHINTS_NSDM 0 38 288 303
string MASKHINTS_PSDM 0 303 288 776
<< end >>
