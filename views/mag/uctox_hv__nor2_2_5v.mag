magic
tech sky130A
magscale 1 2
timestamp 1577836800
<< checkpaint >>
rect -1260 -1308 2412 2122
<< nwell >>
rect 0 303 1152 852
<< pwell >>
rect 0 0 1152 303
<< mvnmos >>
rect 94 107 194 217
rect 259 107 359 217
rect 736 107 836 217
rect 901 107 1001 217
<< mvpmos >>
rect 94 547 194 751
rect 259 445 359 751
rect 415 445 515 751
rect 580 547 680 751
rect 736 547 836 751
rect 901 445 1001 751
<< mvndiff >>
rect 37 179 94 217
rect 37 145 49 179
rect 83 145 94 179
rect 37 107 94 145
rect 194 179 259 217
rect 194 145 205 179
rect 239 145 259 179
rect 194 107 259 145
rect 359 179 416 217
rect 359 145 370 179
rect 404 145 416 179
rect 359 107 416 145
rect 679 179 736 217
rect 679 145 691 179
rect 725 145 736 179
rect 679 107 736 145
rect 836 179 901 217
rect 836 145 847 179
rect 881 145 901 179
rect 836 107 901 145
rect 1001 179 1058 217
rect 1001 145 1012 179
rect 1046 145 1058 179
rect 1001 107 1058 145
<< mvpdiff >>
rect 37 734 94 751
rect 37 700 49 734
rect 83 700 94 734
rect 37 666 94 700
rect 37 632 49 666
rect 83 632 94 666
rect 37 598 94 632
rect 37 564 49 598
rect 83 564 94 598
rect 37 547 94 564
rect 194 547 259 751
rect 209 445 259 547
rect 359 717 415 751
rect 359 683 370 717
rect 404 683 415 717
rect 359 649 415 683
rect 359 615 370 649
rect 404 615 415 649
rect 359 581 415 615
rect 359 547 370 581
rect 404 547 415 581
rect 359 513 415 547
rect 359 479 370 513
rect 404 479 415 513
rect 359 445 415 479
rect 515 547 580 751
rect 680 734 736 751
rect 680 700 691 734
rect 725 700 736 734
rect 680 666 736 700
rect 680 632 691 666
rect 725 632 736 666
rect 680 598 736 632
rect 680 564 691 598
rect 725 564 736 598
rect 680 547 736 564
rect 836 547 901 751
rect 515 445 565 547
rect 851 445 901 547
rect 1001 717 1058 751
rect 1001 683 1012 717
rect 1046 683 1058 717
rect 1001 649 1058 683
rect 1001 615 1012 649
rect 1046 615 1058 649
rect 1001 581 1058 615
rect 1001 547 1012 581
rect 1046 547 1058 581
rect 1001 513 1058 547
rect 1001 479 1012 513
rect 1046 479 1058 513
rect 1001 445 1058 479
<< mvndiffc >>
rect 49 145 83 179
rect 205 145 239 179
rect 370 145 404 179
rect 691 145 725 179
rect 847 145 881 179
rect 1012 145 1046 179
<< mvpdiffc >>
rect 49 700 83 734
rect 49 632 83 666
rect 49 564 83 598
rect 370 683 404 717
rect 370 615 404 649
rect 370 547 404 581
rect 370 479 404 513
rect 691 700 725 734
rect 691 632 725 666
rect 691 564 725 598
rect 1012 683 1046 717
rect 1012 615 1046 649
rect 1012 547 1046 581
rect 1012 479 1046 513
<< poly >>
rect 94 751 194 777
rect 259 751 359 777
rect 415 751 515 777
rect 580 751 680 777
rect 736 751 836 777
rect 901 751 1001 777
rect 94 289 194 547
rect 94 255 127 289
rect 161 255 194 289
rect 94 217 194 255
rect 259 299 359 445
rect 415 299 515 445
rect 259 289 515 299
rect 259 255 292 289
rect 326 255 515 289
rect 259 245 515 255
rect 580 299 680 547
rect 736 299 836 547
rect 580 289 836 299
rect 580 255 613 289
rect 647 255 836 289
rect 580 245 836 255
rect 259 217 359 245
rect 736 217 836 245
rect 901 289 1001 445
rect 901 255 934 289
rect 968 255 1001 289
rect 901 217 1001 255
rect 94 81 194 107
rect 259 81 359 107
rect 736 81 836 107
rect 901 81 1001 107
<< polycont >>
rect 127 255 161 289
rect 292 255 326 289
rect 613 255 647 289
rect 934 255 968 289
<< locali >>
rect 0 797 31 831
rect 65 797 127 831
rect 161 797 223 831
rect 257 797 319 831
rect 353 797 415 831
rect 449 797 511 831
rect 545 797 607 831
rect 641 797 703 831
rect 737 797 799 831
rect 833 797 895 831
rect 929 797 991 831
rect 1025 797 1087 831
rect 1121 797 1152 831
rect 49 734 83 797
rect 691 734 725 797
rect 49 666 83 700
rect 49 598 83 632
rect 49 548 83 564
rect 370 717 404 733
rect 370 649 404 683
rect 370 581 404 615
rect 691 666 725 700
rect 691 598 725 632
rect 691 548 725 564
rect 1012 717 1046 733
rect 1012 649 1046 683
rect 1012 581 1046 615
rect 370 513 404 547
rect 370 424 404 479
rect 1012 513 1046 547
rect 1012 424 1046 479
rect 205 390 1046 424
rect 205 350 239 390
rect 205 316 257 350
rect 127 289 161 306
rect 49 179 83 195
rect 49 17 83 145
rect 127 128 161 255
rect 205 179 239 316
rect 292 289 326 306
rect 511 276 545 350
rect 326 255 545 276
rect 292 242 545 255
rect 613 289 647 306
rect 292 202 326 242
rect 370 179 404 195
rect 205 129 239 145
rect 370 17 404 145
rect 613 128 647 255
rect 691 179 725 390
rect 934 289 968 306
rect 934 202 968 255
rect 691 129 725 145
rect 847 179 881 195
rect 1012 179 1046 390
rect 847 17 881 145
rect 1012 129 1046 145
rect 0 -17 31 17
rect 65 -17 127 17
rect 161 -17 223 17
rect 257 -17 319 17
rect 353 -17 415 17
rect 449 -17 511 17
rect 545 -17 607 17
rect 641 -17 703 17
rect 737 -17 799 17
rect 833 -17 895 17
rect 929 -17 991 17
rect 1025 -17 1087 17
rect 1121 -17 1152 17
<< viali >>
rect 31 797 65 831
rect 127 797 161 831
rect 223 797 257 831
rect 319 797 353 831
rect 415 797 449 831
rect 511 797 545 831
rect 607 797 641 831
rect 703 797 737 831
rect 799 797 833 831
rect 895 797 929 831
rect 991 797 1025 831
rect 1087 797 1121 831
rect 292 168 326 202
rect 127 94 161 128
rect 934 168 968 202
rect 613 94 647 128
rect 31 -17 65 17
rect 127 -17 161 17
rect 223 -17 257 17
rect 319 -17 353 17
rect 415 -17 449 17
rect 511 -17 545 17
rect 607 -17 641 17
rect 703 -17 737 17
rect 799 -17 833 17
rect 895 -17 929 17
rect 991 -17 1025 17
rect 1087 -17 1121 17
<< metal1 >>
rect 0 831 1152 862
rect 0 797 31 831
rect 65 797 127 831
rect 161 797 223 831
rect 257 797 319 831
rect 353 797 415 831
rect 449 797 511 831
rect 545 797 607 831
rect 641 797 703 831
rect 737 797 799 831
rect 833 797 895 831
rect 929 797 991 831
rect 1025 797 1087 831
rect 1121 797 1152 831
rect 0 766 1152 797
rect 280 202 980 208
rect 280 168 292 202
rect 326 168 934 202
rect 968 168 980 202
rect 280 162 980 168
rect 115 128 659 134
rect 115 94 127 128
rect 161 94 613 128
rect 647 94 659 128
rect 115 88 659 94
rect 0 17 1152 48
rect 0 -17 31 17
rect 65 -17 127 17
rect 161 -17 223 17
rect 257 -17 319 17
rect 353 -17 415 17
rect 449 -17 511 17
rect 545 -17 607 17
rect 641 -17 703 17
rect 737 -17 799 17
rect 833 -17 895 17
rect 929 -17 991 17
rect 1025 -17 1087 17
rect 1121 -17 1152 17
rect 0 -48 1152 -17
<< labels >>
flabel metal1 s 0 -48 1152 48 0 FreeSans 224 0 0 0 VGND
port 3 nsew ground bidirectional
flabel metal1 s 0 766 1152 862 0 FreeSans 224 0 0 0 VPWR
port 6 nsew power bidirectional
flabel nwell s 0 303 1152 814 0 FreeSans 1344 0 0 0 VPB
port 5 nsew power bidirectional
flabel pwell s 0 0 1152 303 0 FreeSans 1600 0 0 0 VNB
port 4 nsew ground bidirectional
flabel locali s 511 242 545 350 0 FreeSans 54 0 0 0 A
port 1 nsew signal input
flabel locali s 127 242 161 276 0 FreeSans 54 0 0 0 B
port 2 nsew signal input
flabel locali s 223 316 257 350 0 FreeSans 54 0 0 0 Y
port 7 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 1152 814
string LEFclass CORE
string LEFsite uctox_hv_site
string LEFsymmetry X Y
string MASKHINTS_HVI 453 70 642 303 1095 70 1152 303 0 0 1152 70
string MASKHINTS_HVNTM 0 254 1152 303 453 70 642 254 1095 70 1152 254
string MASKHINTS_NSDM 0 242 1152 303 0 82 12 242 441 82 654 242 1083 82 1152 242 0 38 1152 82
string MASKHINTS_PSDM 0 522 12 776 0 420 184 522 590 420 826 522 1083 420 1152 776 0 303 1152 420
<< end >>
