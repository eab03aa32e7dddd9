magic
tech sky130A
magscale 1 2
timestamp 1577836800
<< checkpaint >>
rect -1260 -1308 1452 2122
<< nwell >>
rect 0 303 192 852
<< pwell >>
rect 41 37 151 228
<< mvpsubdiff >>
rect 67 149 125 202
rect 67 115 79 149
rect 113 115 125 149
rect 67 63 125 115
<< mvnsubdiff >>
rect 67 696 125 751
rect 67 662 79 696
rect 113 662 125 696
rect 67 628 125 662
rect 67 594 79 628
rect 113 594 125 628
rect 67 560 125 594
rect 67 526 79 560
rect 113 526 125 560
rect 67 492 125 526
rect 67 458 79 492
rect 113 458 125 492
rect 67 404 125 458
<< mvpsubdiffcont >>
rect 79 115 113 149
<< mvnsubdiffcont >>
rect 79 662 113 696
rect 79 594 113 628
rect 79 526 113 560
rect 79 458 113 492
<< locali >>
rect 0 797 31 831
rect 65 797 127 831
rect 161 797 192 831
rect 79 696 113 797
rect 79 628 113 662
rect 79 560 113 594
rect 79 492 113 526
rect 79 442 113 458
rect 79 149 113 165
rect 79 17 113 115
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
string MASKHINTS_HVI 0 26 12 303 180 26 192 303 0 0 192 26
string MASKHINTS_NSDM 0 379 42 776 150 379 192 776
string MASKHINTS_PSDM 0 38 42 227 150 38 192 227
<< end >>
