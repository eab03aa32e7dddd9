magic
tech sky130A
magscale 1 2
timestamp 1577836800
<< checkpaint >>
rect -1260 -1308 2508 2122
<< nwell >>
rect 0 303 1248 852
<< pwell >>
rect 0 0 1248 303
<< mvnmos >>
rect 562 107 662 217
rect 718 107 818 217
rect 874 107 974 217
rect 1030 107 1130 217
<< mvpmos >>
rect 94 369 194 751
rect 250 369 350 751
rect 406 369 506 751
<< mvndiff >>
rect 505 179 562 217
rect 505 145 517 179
rect 551 145 562 179
rect 505 107 562 145
rect 662 179 718 217
rect 662 145 673 179
rect 707 145 718 179
rect 662 107 718 145
rect 818 179 874 217
rect 818 145 829 179
rect 863 145 874 179
rect 818 107 874 145
rect 974 179 1030 217
rect 974 145 985 179
rect 1019 145 1030 179
rect 974 107 1030 145
rect 1130 179 1187 217
rect 1130 145 1141 179
rect 1175 145 1187 179
rect 1130 107 1187 145
<< mvpdiff >>
rect 37 713 94 751
rect 37 679 49 713
rect 83 679 94 713
rect 37 645 94 679
rect 37 611 49 645
rect 83 611 94 645
rect 37 577 94 611
rect 37 543 49 577
rect 83 543 94 577
rect 37 509 94 543
rect 37 475 49 509
rect 83 475 94 509
rect 37 441 94 475
rect 37 407 49 441
rect 83 407 94 441
rect 37 369 94 407
rect 194 713 250 751
rect 194 679 205 713
rect 239 679 250 713
rect 194 645 250 679
rect 194 611 205 645
rect 239 611 250 645
rect 194 577 250 611
rect 194 543 205 577
rect 239 543 250 577
rect 194 509 250 543
rect 194 475 205 509
rect 239 475 250 509
rect 194 441 250 475
rect 194 407 205 441
rect 239 407 250 441
rect 194 369 250 407
rect 350 713 406 751
rect 350 679 361 713
rect 395 679 406 713
rect 350 645 406 679
rect 350 611 361 645
rect 395 611 406 645
rect 350 577 406 611
rect 350 543 361 577
rect 395 543 406 577
rect 350 509 406 543
rect 350 475 361 509
rect 395 475 406 509
rect 350 441 406 475
rect 350 407 361 441
rect 395 407 406 441
rect 350 369 406 407
rect 506 713 563 751
rect 506 679 517 713
rect 551 679 563 713
rect 506 645 563 679
rect 506 611 517 645
rect 551 611 563 645
rect 506 577 563 611
rect 506 543 517 577
rect 551 543 563 577
rect 506 509 563 543
rect 506 475 517 509
rect 551 475 563 509
rect 506 441 563 475
rect 506 407 517 441
rect 551 407 563 441
rect 506 369 563 407
<< mvndiffc >>
rect 517 145 551 179
rect 673 145 707 179
rect 829 145 863 179
rect 985 145 1019 179
rect 1141 145 1175 179
<< mvpdiffc >>
rect 49 679 83 713
rect 49 611 83 645
rect 49 543 83 577
rect 49 475 83 509
rect 49 407 83 441
rect 205 679 239 713
rect 205 611 239 645
rect 205 543 239 577
rect 205 475 239 509
rect 205 407 239 441
rect 361 679 395 713
rect 361 611 395 645
rect 361 543 395 577
rect 361 475 395 509
rect 361 407 395 441
rect 517 679 551 713
rect 517 611 551 645
rect 517 543 551 577
rect 517 475 551 509
rect 517 407 551 441
<< poly >>
rect 94 751 194 777
rect 250 751 350 777
rect 406 751 506 777
rect 94 299 194 369
rect 250 299 350 369
rect 406 299 506 369
rect 94 289 506 299
rect 94 255 127 289
rect 161 255 506 289
rect 94 245 506 255
rect 562 289 1130 299
rect 562 255 595 289
rect 629 255 1130 289
rect 562 245 1130 255
rect 562 217 662 245
rect 718 217 818 245
rect 874 217 974 245
rect 1030 217 1130 245
rect 562 81 662 107
rect 718 81 818 107
rect 874 81 974 107
rect 1030 81 1130 107
<< polycont >>
rect 127 255 161 289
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
rect 737 797 799 831
rect 833 797 895 831
rect 929 797 991 831
rect 1025 797 1087 831
rect 1121 797 1183 831
rect 1217 797 1248 831
rect 49 713 83 729
rect 49 645 83 679
rect 49 577 83 611
rect 49 509 83 543
rect 49 441 83 475
rect 49 276 83 407
rect 205 713 239 797
rect 205 645 239 679
rect 205 577 239 611
rect 205 509 239 543
rect 205 441 239 475
rect 205 391 239 407
rect 361 713 395 729
rect 361 645 395 679
rect 361 577 395 611
rect 361 509 395 543
rect 361 441 395 475
rect 127 289 161 316
rect 127 239 161 255
rect 361 276 395 407
rect 517 713 551 797
rect 517 645 551 679
rect 517 577 551 611
rect 517 509 551 543
rect 517 441 551 475
rect 517 391 551 407
rect 595 289 629 306
rect 595 239 629 242
rect 517 179 551 195
rect 517 17 551 145
rect 673 179 707 316
rect 673 129 707 145
rect 829 179 863 195
rect 829 17 863 145
rect 985 179 1019 316
rect 985 129 1019 145
rect 1141 179 1175 195
rect 1141 17 1175 145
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
rect 1121 -17 1183 17
rect 1217 -17 1248 17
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
rect 1183 797 1217 831
rect 49 242 83 276
rect 127 316 161 350
rect 673 316 707 350
rect 361 242 395 276
rect 595 255 629 276
rect 595 242 629 255
rect 985 316 1019 350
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
rect 1183 -17 1217 17
<< metal1 >>
rect 0 831 1248 862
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
rect 1121 797 1183 831
rect 1217 797 1248 831
rect 0 766 1248 797
rect 115 350 1031 356
rect 115 316 127 350
rect 161 316 673 350
rect 707 316 985 350
rect 1019 316 1031 350
rect 115 310 1031 316
rect 37 276 641 282
rect 37 242 49 276
rect 83 242 361 276
rect 395 242 595 276
rect 629 242 641 276
rect 37 236 641 242
rect 0 17 1248 48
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
rect 1121 -17 1183 17
rect 1217 -17 1248 17
rect 0 -48 1248 -17
<< labels >>
flabel metal1 s 0 -48 1248 48 0 FreeSans 224 0 0 0 VGND
port 1 nsew ground bidirectional
flabel metal1 s 0 766 1248 862 0 FreeSans 224 0 0 0 VPWR
port 4 nsew power bidirectional
flabel nwell s 0 303 1248 814 0 FreeSans 1344 0 0 0 VPB
port 3 nsew power bidirectional
flabel pwell s 0 0 1248 303 0 FreeSans 1600 0 0 0 VNB
port 2 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 1248 814
string LEFclass CORE SPACER
string LEFsite uctox_hv_site
string LEFsymmetry X Y
string MASKHINTS_HVI 0 70 468 303 1224 70 1248 303 0 0 1248 70
string MASKHINTS_HVNTM 0 254 1248 303 0 70 468 254 1224 70 1248 254
string MASKHINTS_NSDM 0 242 1248 303 0 82 480 242 1212 82 1248 242 0 38 1248 82
string MASKHINTS_PSDM 0 344 12 776 588 344 1248 776 0 303 1248 344
<< end >>
