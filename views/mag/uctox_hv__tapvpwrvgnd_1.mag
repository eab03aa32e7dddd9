magic
tech sky130A
magscale 1 2
timestamp 1577836800
<< checkpaint >>
rect -1260 -1308 1452 2122
<< nwell >>
rect 0 313 192 852
<< pwell >>
rect 41 37 151 238
<< mvpsubdiff >>
rect 67 154 125 212
rect 67 120 79 154
rect 113 120 125 154
rect 67 63 125 120
<< mvnsubdiff >>
rect 67 701 125 751
rect 67 667 79 701
rect 113 667 125 701
rect 67 633 125 667
rect 67 599 79 633
rect 113 599 125 633
rect 67 565 125 599
rect 67 531 79 565
rect 113 531 125 565
rect 67 497 125 531
rect 67 463 79 497
rect 113 463 125 497
rect 67 414 125 463
<< mvpsubdiffcont >>
rect 79 120 113 154
<< mvnsubdiffcont >>
rect 79 667 113 701
rect 79 599 113 633
rect 79 531 113 565
rect 79 463 113 497
<< locali >>
rect 0 797 31 831
rect 65 797 127 831
rect 161 797 192 831
rect 79 701 113 797
rect 79 633 113 667
rect 79 565 113 599
rect 79 497 113 531
rect 79 447 113 463
rect 79 154 113 170
rect 79 17 113 120
rect 0 -17 31 17
rect 65 -17 127 17
rect 161 -17 192 17
<< viali >>
rect 31 797 65 831
rect 127 797 161 831
rect 31 -17 65 17
rect 127 -17 161 17
<< metal1 >>
rect 0 831 192 862
rect 0 797 31 831
rect 65 797 127 831
rect 161 797 192 831
rect 0 766 192 797
rect 0 17 192 48
rect 0 -17 31 17
rect 65 -17 127 17
rect 161 -17 192 17
rect 0 -48 192 -17
<< labels >>
flabel metal1 s 0 -48 192 48 0 FreeSans 224 0 0 0 VGND
port 1 nsew ground bidirectional
flabel metal1 s 0 766 192 862 0 FreeSans 224 0 0 0 VPWR
port 2 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 192 814
string LEFclass CORE WELLTAP
string LEFsite uctox_hv_site
string LEFsymmetry X Y
string MASKHINTS_HVI 0 26 12 313 180 26 192 313 0 0 192 26
string MASKHINTS_NSDM 0 389 42 776 150 389 192 776
string MASKHINTS_PSDM 0 38 42 237 150 38 192 237
<< end >>
