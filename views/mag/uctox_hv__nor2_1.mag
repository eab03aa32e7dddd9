magic
tech sky130A
magscale 1 2
timestamp 1577836800
<< checkpaint >>
rect -1260 -1308 2028 2122
<< nwell >>
rect 0 303 768 852
<< pwell >>
rect 0 0 768 303
<< mvnmos >>
rect 94 107 194 217
rect 250 107 350 217
<< mvpmos >>
rect 94 531 194 751
rect 250 531 350 751
rect 406 531 506 751
rect 562 531 662 751
<< mvndiff >>
rect 37 179 94 217
rect 37 145 49 179
rect 83 145 94 179
rect 37 107 94 145
rect 194 179 250 217
rect 194 145 205 179
rect 239 145 250 179
rect 194 107 250 145
rect 350 179 407 217
rect 350 145 361 179
rect 395 145 407 179
rect 350 107 407 145
<< mvpdiff >>
rect 37 726 94 751
rect 37 692 49 726
rect 83 692 94 726
rect 37 658 94 692
rect 37 624 49 658
rect 83 624 94 658
rect 37 590 94 624
rect 37 556 49 590
rect 83 556 94 590
rect 37 531 94 556
rect 194 531 250 751
rect 350 726 406 751
rect 350 692 361 726
rect 395 692 406 726
rect 350 658 406 692
rect 350 624 361 658
rect 395 624 406 658
rect 350 590 406 624
rect 350 556 361 590
rect 395 556 406 590
rect 350 531 406 556
rect 506 531 562 751
rect 662 726 719 751
rect 662 692 673 726
rect 707 692 719 726
rect 662 658 719 692
rect 662 624 673 658
rect 707 624 719 658
rect 662 590 719 624
rect 662 556 673 590
rect 707 556 719 590
rect 662 531 719 556
<< mvndiffc >>
rect 49 145 83 179
rect 205 145 239 179
rect 361 145 395 179
<< mvpdiffc >>
rect 49 692 83 726
rect 49 624 83 658
rect 49 556 83 590
rect 361 692 395 726
rect 361 624 395 658
rect 361 556 395 590
rect 673 692 707 726
rect 673 624 707 658
rect 673 556 707 590
<< poly >>
rect 94 751 194 777
rect 250 751 350 777
rect 406 751 506 777
rect 562 751 662 777
rect 94 289 194 531
rect 94 255 127 289
rect 161 255 194 289
rect 94 217 194 255
rect 250 299 350 531
rect 406 299 506 531
rect 250 289 506 299
rect 250 255 439 289
rect 473 255 506 289
rect 250 245 506 255
rect 562 289 662 531
rect 562 255 595 289
rect 629 255 662 289
rect 562 245 662 255
rect 250 217 350 245
rect 94 81 194 107
rect 250 81 350 107
<< polycont >>
rect 127 255 161 289
rect 439 255 473 289
rect 595 255 629 289
<< locali >>
rect 0 797 31 831
rect 65 797 127 831
rect 161 797 223 831
rect 257 797 319 831
rect 353 797 415 831
rect 449 797 511 831
rect 545 797 607 831
rect 641 797 703 831
rect 737 797 768 831
rect 49 726 83 797
rect 49 658 83 692
rect 49 590 83 624
rect 49 540 83 556
rect 361 726 395 742
rect 361 658 395 692
rect 361 590 395 624
rect 127 289 161 390
rect 361 276 395 556
rect 673 726 707 797
rect 673 658 707 692
rect 673 590 707 624
rect 673 540 707 556
rect 127 239 161 255
rect 205 242 395 276
rect 439 289 473 306
rect 595 289 629 390
rect 473 255 545 276
rect 439 242 545 255
rect 49 179 83 195
rect 49 17 83 145
rect 205 179 239 242
rect 439 239 473 242
rect 205 129 239 145
rect 361 179 395 195
rect 511 168 545 242
rect 595 239 629 255
rect 361 17 395 145
rect 0 -17 31 17
rect 65 -17 127 17
rect 161 -17 223 17
rect 257 -17 319 17
rect 353 -17 415 17
rect 449 -17 511 17
rect 545 -17 607 17
rect 641 -17 703 17
rect 737 -17 768 17
<< viali >>
rect 31 797 65 831
rect 127 797 161 831
rect 223 797 257 831
rect 319 797 353 831
rect 415 797 449 831
rect 511 797 545 831
rect 607 797 641 831
rect 703 797 737 831
rect 127 390 161 424
rect 595 390 629 424
rect 31 -17 65 17
rect 127 -17 161 17
rect 223 -17 257 17
rect 319 -17 353 17
rect 415 -17 449 17
rect 511 -17 545 17
rect 607 -17 641 17
rect 703 -17 737 17
<< metal1 >>
rect 0 831 768 862
rect 0 797 31 831
rect 65 797 127 831
rect 161 797 223 831
rect 257 797 319 831
rect 353 797 415 831
rect 449 797 511 831
rect 545 797 607 831
rect 641 797 703 831
rect 737 797 768 831
rect 0 766 768 797
rect 115 424 641 430
rect 115 390 127 424
rect 161 390 595 424
rect 629 390 641 424
rect 115 384 641 390
rect 0 17 768 48
rect 0 -17 31 17
rect 65 -17 127 17
rect 161 -17 223 17
rect 257 -17 319 17
rect 353 -17 415 17
rect 449 -17 511 17
rect 545 -17 607 17
rect 641 -17 703 17
rect 737 -17 768 17
rect 0 -48 768 -17
<< labels >>
flabel metal1 s 0 -48 768 48 0 FreeSans 224 0 0 0 VGND
port 3 nsew ground bidirectional
flabel metal1 s 0 766 768 862 0 FreeSans 224 0 0 0 VPWR
port 6 nsew power bidirectional
flabel nwell s 0 303 768 814 0 FreeSans 1344 0 0 0 VPB
port 5 nsew power bidirectional
flabel pwell s 0 0 768 303 0 FreeSans 1600 0 0 0 VNB
port 4 nsew ground bidirectional
flabel locali s 511 168 545 276 0 FreeSans 54 0 0 0 A
port 1 nsew signal input
flabel locali s 127 242 161 276 0 FreeSans 54 0 0 0 B
port 2 nsew signal input
flabel locali s 223 242 257 276 0 FreeSans 54 0 0 0 Y
port 7 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 768 814
string LEFclass CORE
string LEFsite uctox_hv_site
string LEFsymmetry X Y
string MASKHINTS_HVI 444 70 768 303 0 0 768 70
string MASKHINTS_HVNTM 0 254 768 303 444 70 768 254
string MASKHINTS_NSDM 0 242 768 303 0 82 12 242 432 82 768 242 0 38 768 82
string MASKHINTS_PSDM 0 506 12 776 744 506 768 776 0 303 768 506
<< end >>
