magic
tech sky130A
magscale 1 2
timestamp 1577836800
<< checkpaint >>
rect -1326 -1308 1422 2122
<< nwell >>
rect -66 303 162 852
<< pwell >>
rect 0 0 96 303
<< locali >>
rect 0 797 31 831
rect 65 797 96 831
rect 0 -17 31 17
rect 65 -17 96 17
<< viali >>
rect 31 797 65 831
rect 31 -17 65 17
<< metal1 >>
rect 0 831 96 862
rect 0 797 31 831
rect 65 797 96 831
rect 0 766 96 797
rect 0 17 96 48
rect 0 -17 31 17
rect 65 -17 96 17
rect 0 -48 96 -17
<< labels >>
flabel metal1 s 0 -48 96 48 0 FreeSans 224 0 0 0 VGND
port 1 nsew ground bidirectional
flabel metal1 s 0 766 96 862 0 FreeSans 224 0 0 0 VPWR
port 4 nsew power bidirectional
flabel nwell s 0 303 96 814 0 FreeSans 1344 0 0 0 VPB
port 3 nsew power bidirectional
flabel pwell s 0 0 96 303 0 FreeSans 1600 0 0 0 VNB
port 2 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 96 814
string LEFclass CORE SPACER
string LEFsite uctox_hv_site
string LEFsymmetry X Y
string MASKHINTS_HVI -66 0 162 852
string MASKHINTS_HVNTM -22 70 118 303
string MASKHINTS_NSDM 0 38 96 303
string MASKHINTS_PSDM 0 303 96 776
<< end >>
