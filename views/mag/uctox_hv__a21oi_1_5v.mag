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
rect 94 107 194 191
rect 259 107 359 211
rect 415 107 515 211
rect 580 107 680 191
rect 745 107 845 211
<< mvpmos >>
rect 94 537 194 751
rect 259 537 359 751
rect 415 537 515 751
rect 580 537 680 751
rect 745 537 845 751
rect 901 537 1001 751
<< mvndiff >>
rect 209 191 259 211
rect 37 166 94 191
rect 37 132 49 166
rect 83 132 94 166
rect 37 107 94 132
rect 194 107 259 191
rect 359 176 415 211
rect 359 142 370 176
rect 404 142 415 176
rect 359 107 415 142
rect 515 191 565 211
rect 695 191 745 211
rect 515 107 580 191
rect 680 166 745 191
rect 680 132 691 166
rect 725 132 745 166
rect 680 107 745 132
rect 845 176 902 211
rect 845 142 856 176
rect 890 142 902 176
rect 845 107 902 142
<< mvpdiff >>
rect 37 729 94 751
rect 37 695 49 729
rect 83 695 94 729
rect 37 661 94 695
rect 37 627 49 661
rect 83 627 94 661
rect 37 593 94 627
rect 37 559 49 593
rect 83 559 94 593
rect 37 537 94 559
rect 194 729 259 751
rect 194 695 205 729
rect 239 695 259 729
rect 194 661 259 695
rect 194 627 205 661
rect 239 627 259 661
rect 194 593 259 627
rect 194 559 205 593
rect 239 559 259 593
rect 194 537 259 559
rect 359 729 415 751
rect 359 695 370 729
rect 404 695 415 729
rect 359 661 415 695
rect 359 627 370 661
rect 404 627 415 661
rect 359 593 415 627
rect 359 559 370 593
rect 404 559 415 593
rect 359 537 415 559
rect 515 729 580 751
rect 515 695 526 729
rect 560 695 580 729
rect 515 661 580 695
rect 515 627 526 661
rect 560 627 580 661
rect 515 593 580 627
rect 515 559 526 593
rect 560 559 580 593
rect 515 537 580 559
rect 680 729 745 751
rect 680 695 691 729
rect 725 695 745 729
rect 680 661 745 695
rect 680 627 691 661
rect 725 627 745 661
rect 680 593 745 627
rect 680 559 691 593
rect 725 559 745 593
rect 680 537 745 559
rect 845 729 901 751
rect 845 695 856 729
rect 890 695 901 729
rect 845 661 901 695
rect 845 627 856 661
rect 890 627 901 661
rect 845 593 901 627
rect 845 559 856 593
rect 890 559 901 593
rect 845 537 901 559
rect 1001 729 1058 751
rect 1001 695 1012 729
rect 1046 695 1058 729
rect 1001 661 1058 695
rect 1001 627 1012 661
rect 1046 627 1058 661
rect 1001 593 1058 627
rect 1001 559 1012 593
rect 1046 559 1058 593
rect 1001 537 1058 559
<< mvndiffc >>
rect 49 132 83 166
rect 370 142 404 176
rect 691 132 725 166
rect 856 142 890 176
<< mvpdiffc >>
rect 49 695 83 729
rect 49 627 83 661
rect 49 559 83 593
rect 205 695 239 729
rect 205 627 239 661
rect 205 559 239 593
rect 370 695 404 729
rect 370 627 404 661
rect 370 559 404 593
rect 526 695 560 729
rect 526 627 560 661
rect 526 559 560 593
rect 691 695 725 729
rect 691 627 725 661
rect 691 559 725 593
rect 856 695 890 729
rect 856 627 890 661
rect 856 559 890 593
rect 1012 695 1046 729
rect 1012 627 1046 661
rect 1012 559 1046 593
<< poly >>
rect 94 751 194 777
rect 259 751 359 777
rect 415 751 515 777
rect 580 751 680 777
rect 745 751 845 777
rect 901 751 1001 777
rect 94 289 194 537
rect 94 255 127 289
rect 161 255 194 289
rect 94 191 194 255
rect 259 299 359 537
rect 415 299 515 537
rect 259 289 515 299
rect 259 255 292 289
rect 326 255 515 289
rect 259 245 515 255
rect 259 211 359 245
rect 415 211 515 245
rect 580 289 680 537
rect 580 255 613 289
rect 647 255 680 289
rect 580 191 680 255
rect 745 299 845 537
rect 901 299 1001 537
rect 745 289 1001 299
rect 745 255 934 289
rect 968 255 1001 289
rect 745 245 1001 255
rect 745 211 845 245
rect 94 81 194 107
rect 259 81 359 107
rect 415 81 515 107
rect 580 81 680 107
rect 745 81 845 107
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
rect 49 729 83 745
rect 49 661 83 695
rect 49 593 83 627
rect 49 498 83 559
rect 205 729 239 797
rect 205 661 239 695
rect 205 593 239 627
rect 205 543 239 559
rect 370 729 404 745
rect 370 661 404 695
rect 370 593 404 627
rect 370 498 404 559
rect 526 729 560 797
rect 526 661 560 695
rect 526 593 560 627
rect 526 543 560 559
rect 691 729 725 745
rect 691 661 725 695
rect 691 593 725 627
rect 691 498 725 559
rect 856 729 890 745
rect 856 661 890 695
rect 856 593 890 627
rect 49 464 737 498
rect 703 424 737 464
rect 127 390 545 424
rect 703 390 812 424
rect 127 289 161 390
rect 511 350 545 390
rect 778 350 812 390
rect 319 306 353 350
rect 49 166 83 182
rect 127 168 161 255
rect 292 289 353 306
rect 326 255 353 289
rect 292 242 353 255
rect 511 316 641 350
rect 292 239 326 242
rect 415 202 449 316
rect 607 306 641 316
rect 607 289 647 306
rect 607 255 613 289
rect 607 242 647 255
rect 691 276 725 316
rect 856 276 890 559
rect 1012 729 1046 745
rect 1012 661 1046 695
rect 1012 593 1046 627
rect 1012 350 1046 559
rect 691 242 890 276
rect 613 239 647 242
rect 370 176 449 202
rect 856 202 890 242
rect 934 289 968 306
rect 968 255 1025 276
rect 934 239 1025 255
rect 49 17 83 132
rect 404 168 449 176
rect 370 126 404 142
rect 691 166 725 182
rect 691 17 725 132
rect 856 176 929 202
rect 890 142 929 176
rect 856 94 929 142
rect 991 94 1025 239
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
rect 415 316 449 350
rect 691 316 725 350
rect 778 316 812 350
rect 1012 316 1046 350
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
rect 403 350 737 356
rect 403 316 415 350
rect 449 316 691 350
rect 725 316 737 350
rect 403 310 737 316
rect 766 350 1058 356
rect 766 316 778 350
rect 812 316 1012 350
rect 1046 316 1058 350
rect 766 310 1058 316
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
port 4 nsew ground bidirectional
flabel metal1 s 0 766 1152 862 0 FreeSans 224 0 0 0 VPWR
port 7 nsew power bidirectional
flabel nwell s 0 303 1152 814 0 FreeSans 1344 0 0 0 VPB
port 6 nsew power bidirectional
flabel pwell s 0 0 1152 303 0 FreeSans 1600 0 0 0 VNB
port 5 nsew ground bidirectional
flabel locali s 319 242 353 350 0 FreeSans 54 0 0 0 A1
port 1 nsew signal input
flabel locali s 127 168 161 276 0 FreeSans 54 0 0 0 A2
port 2 nsew signal input
flabel locali s 991 94 1025 202 0 FreeSans 54 0 0 0 B1
port 3 nsew signal input
flabel locali s 895 94 929 202 0 FreeSans 54 0 0 0 Y
port 8 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 1152 814
string LEFclass CORE
string LEFsite uctox_hv_site
string LEFsymmetry X Y
string MASKHINTS_HVI 939 70 1152 303 0 0 1152 70
string MASKHINTS_HVNTM 0 248 1152 303 0 228 172 248 939 70 1152 248
string MASKHINTS_NSDM 0 236 1152 303 0 216 184 236 590 216 670 236 0 82 12 216 927 82 1152 236 0 38 1152 82
string MASKHINTS_PSDM 0 512 12 776 1083 512 1152 776 0 303 1152 512
<< end >>
