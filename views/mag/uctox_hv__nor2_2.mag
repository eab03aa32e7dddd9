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
rect 94 509 194 751
rect 259 387 359 751
rect 415 387 515 751
rect 580 509 680 751
rect 736 509 836 751
rect 901 387 1001 751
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
rect 37 715 94 751
rect 37 681 49 715
rect 83 681 94 715
rect 37 647 94 681
rect 37 613 49 647
rect 83 613 94 647
rect 37 579 94 613
rect 37 545 49 579
rect 83 545 94 579
rect 37 509 94 545
rect 194 509 259 751
rect 209 387 259 509
rect 359 722 415 751
rect 359 688 370 722
rect 404 688 415 722
rect 359 654 415 688
rect 359 620 370 654
rect 404 620 415 654
rect 359 586 415 620
rect 359 552 370 586
rect 404 552 415 586
rect 359 518 415 552
rect 359 484 370 518
rect 404 484 415 518
rect 359 450 415 484
rect 359 416 370 450
rect 404 416 415 450
rect 359 387 415 416
rect 515 509 580 751
rect 680 715 736 751
rect 680 681 691 715
rect 725 681 736 715
rect 680 647 736 681
rect 680 613 691 647
rect 725 613 736 647
rect 680 579 736 613
rect 680 545 691 579
rect 725 545 736 579
rect 680 509 736 545
rect 836 509 901 751
rect 515 387 565 509
rect 851 387 901 509
rect 1001 722 1058 751
rect 1001 688 1012 722
rect 1046 688 1058 722
rect 1001 654 1058 688
rect 1001 620 1012 654
rect 1046 620 1058 654
rect 1001 586 1058 620
rect 1001 552 1012 586
rect 1046 552 1058 586
rect 1001 518 1058 552
rect 1001 484 1012 518
rect 1046 484 1058 518
rect 1001 450 1058 484
rect 1001 416 1012 450
rect 1046 416 1058 450
rect 1001 387 1058 416
<< mvndiffc >>
rect 49 145 83 179
rect 205 145 239 179
rect 370 145 404 179
rect 691 145 725 179
rect 847 145 881 179
rect 1012 145 1046 179
<< mvpdiffc >>
rect 49 681 83 715
rect 49 613 83 647
rect 49 545 83 579
rect 370 688 404 722
rect 370 620 404 654
rect 370 552 404 586
rect 370 484 404 518
rect 370 416 404 450
rect 691 681 725 715
rect 691 613 725 647
rect 691 545 725 579
rect 1012 688 1046 722
rect 1012 620 1046 654
rect 1012 552 1046 586
rect 1012 484 1046 518
rect 1012 416 1046 450
<< poly >>
rect 94 751 194 777
rect 259 751 359 777
rect 415 751 515 777
rect 580 751 680 777
rect 736 751 836 777
rect 901 751 1001 777
rect 94 289 194 509
rect 94 255 127 289
rect 161 255 194 289
rect 94 217 194 255
rect 259 299 359 387
rect 415 299 515 387
rect 259 289 515 299
rect 259 255 292 289
rect 326 255 515 289
rect 259 245 515 255
rect 580 299 680 509
rect 736 299 836 509
rect 580 289 836 299
rect 580 255 613 289
rect 647 255 836 289
rect 580 245 836 255
rect 259 217 359 245
rect 736 217 836 245
rect 901 289 1001 387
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
rect 49 715 83 797
rect 49 647 83 681
rect 49 579 83 613
rect 49 529 83 545
rect 370 722 404 738
rect 370 654 404 688
rect 370 586 404 620
rect 370 518 404 552
rect 691 715 725 797
rect 691 647 725 681
rect 691 579 725 613
rect 691 529 725 545
rect 1012 722 1046 738
rect 1012 654 1046 688
rect 1012 586 1046 620
rect 370 450 404 484
rect 205 416 370 424
rect 1012 518 1046 552
rect 1012 450 1046 484
rect 404 416 1012 424
rect 205 390 1046 416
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
string MASKHINTS_PSDM 0 484 12 776 0 362 184 484 590 362 826 484 1083 362 1152 776 0 303 1152 362
<< end >>
