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
rect 250 107 350 217
rect 406 107 506 217
rect 718 107 818 217
rect 874 107 974 217
<< mvpmos >>
rect 94 461 194 751
rect 250 461 350 751
rect 406 461 506 751
rect 562 461 662 751
rect 718 461 818 751
rect 874 461 974 751
<< mvndiff >>
rect 37 179 94 217
rect 37 145 49 179
rect 83 145 94 179
rect 37 107 94 145
rect 194 107 250 217
rect 350 179 406 217
rect 350 145 361 179
rect 395 145 406 179
rect 350 107 406 145
rect 506 179 563 217
rect 506 145 517 179
rect 551 145 563 179
rect 506 107 563 145
rect 661 179 718 217
rect 661 145 673 179
rect 707 145 718 179
rect 661 107 718 145
rect 818 107 874 217
rect 974 179 1031 217
rect 974 145 985 179
rect 1019 145 1031 179
rect 974 107 1031 145
<< mvpdiff >>
rect 37 725 94 751
rect 37 691 49 725
rect 83 691 94 725
rect 37 657 94 691
rect 37 623 49 657
rect 83 623 94 657
rect 37 589 94 623
rect 37 555 49 589
rect 83 555 94 589
rect 37 521 94 555
rect 37 487 49 521
rect 83 487 94 521
rect 37 461 94 487
rect 194 725 250 751
rect 194 691 205 725
rect 239 691 250 725
rect 194 657 250 691
rect 194 623 205 657
rect 239 623 250 657
rect 194 589 250 623
rect 194 555 205 589
rect 239 555 250 589
rect 194 521 250 555
rect 194 487 205 521
rect 239 487 250 521
rect 194 461 250 487
rect 350 725 406 751
rect 350 691 361 725
rect 395 691 406 725
rect 350 657 406 691
rect 350 623 361 657
rect 395 623 406 657
rect 350 589 406 623
rect 350 555 361 589
rect 395 555 406 589
rect 350 521 406 555
rect 350 487 361 521
rect 395 487 406 521
rect 350 461 406 487
rect 506 725 562 751
rect 506 691 517 725
rect 551 691 562 725
rect 506 657 562 691
rect 506 623 517 657
rect 551 623 562 657
rect 506 589 562 623
rect 506 555 517 589
rect 551 555 562 589
rect 506 521 562 555
rect 506 487 517 521
rect 551 487 562 521
rect 506 461 562 487
rect 662 725 718 751
rect 662 691 673 725
rect 707 691 718 725
rect 662 657 718 691
rect 662 623 673 657
rect 707 623 718 657
rect 662 589 718 623
rect 662 555 673 589
rect 707 555 718 589
rect 662 521 718 555
rect 662 487 673 521
rect 707 487 718 521
rect 662 461 718 487
rect 818 725 874 751
rect 818 691 829 725
rect 863 691 874 725
rect 818 657 874 691
rect 818 623 829 657
rect 863 623 874 657
rect 818 589 874 623
rect 818 555 829 589
rect 863 555 874 589
rect 818 521 874 555
rect 818 487 829 521
rect 863 487 874 521
rect 818 461 874 487
rect 974 725 1031 751
rect 974 691 985 725
rect 1019 691 1031 725
rect 974 657 1031 691
rect 974 623 985 657
rect 1019 623 1031 657
rect 974 589 1031 623
rect 974 555 985 589
rect 1019 555 1031 589
rect 974 521 1031 555
rect 974 487 985 521
rect 1019 487 1031 521
rect 974 461 1031 487
<< mvndiffc >>
rect 49 145 83 179
rect 361 145 395 179
rect 517 145 551 179
rect 673 145 707 179
rect 985 145 1019 179
<< mvpdiffc >>
rect 49 691 83 725
rect 49 623 83 657
rect 49 555 83 589
rect 49 487 83 521
rect 205 691 239 725
rect 205 623 239 657
rect 205 555 239 589
rect 205 487 239 521
rect 361 691 395 725
rect 361 623 395 657
rect 361 555 395 589
rect 361 487 395 521
rect 517 691 551 725
rect 517 623 551 657
rect 517 555 551 589
rect 517 487 551 521
rect 673 691 707 725
rect 673 623 707 657
rect 673 555 707 589
rect 673 487 707 521
rect 829 691 863 725
rect 829 623 863 657
rect 829 555 863 589
rect 829 487 863 521
rect 985 691 1019 725
rect 985 623 1019 657
rect 985 555 1019 589
rect 985 487 1019 521
<< poly >>
rect 94 751 194 777
rect 250 751 350 777
rect 406 751 506 777
rect 562 751 662 777
rect 718 751 818 777
rect 874 751 974 777
rect 94 289 194 461
rect 94 255 127 289
rect 161 255 194 289
rect 94 217 194 255
rect 250 289 350 461
rect 250 255 283 289
rect 317 255 350 289
rect 250 217 350 255
rect 406 299 506 461
rect 562 299 662 461
rect 406 289 662 299
rect 406 255 595 289
rect 629 255 662 289
rect 406 245 662 255
rect 718 289 818 461
rect 718 255 751 289
rect 785 255 818 289
rect 406 217 506 245
rect 718 217 818 255
rect 874 289 974 461
rect 874 255 907 289
rect 941 255 974 289
rect 874 217 974 255
rect 94 81 194 107
rect 250 81 350 107
rect 406 81 506 107
rect 718 81 818 107
rect 874 81 974 107
<< polycont >>
rect 127 255 161 289
rect 283 255 317 289
rect 595 255 629 289
rect 751 255 785 289
rect 907 255 941 289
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
rect 49 725 83 741
rect 49 657 83 691
rect 49 589 83 623
rect 49 521 83 538
rect 205 725 239 797
rect 205 657 239 691
rect 205 589 239 623
rect 205 521 239 555
rect 49 471 83 487
rect 205 471 239 487
rect 361 725 395 741
rect 361 657 395 691
rect 361 589 395 623
rect 361 521 395 538
rect 361 471 395 487
rect 517 725 551 741
rect 517 657 551 691
rect 517 589 551 623
rect 517 521 551 555
rect 127 289 161 464
rect 517 424 551 487
rect 673 725 707 741
rect 673 657 707 691
rect 673 589 707 623
rect 673 521 707 538
rect 673 471 707 487
rect 829 725 863 797
rect 829 657 863 691
rect 829 589 863 623
rect 829 521 863 555
rect 985 725 1019 741
rect 985 657 1019 691
rect 985 589 1019 623
rect 985 521 1019 538
rect 829 471 863 487
rect 985 471 1019 487
rect 361 390 707 424
rect 127 239 161 255
rect 283 289 317 306
rect 49 179 83 195
rect 49 17 83 145
rect 283 128 317 255
rect 361 276 395 390
rect 511 276 545 350
rect 595 289 629 306
rect 361 242 449 276
rect 511 255 595 276
rect 511 242 629 255
rect 361 179 395 242
rect 595 239 629 242
rect 361 129 395 145
rect 517 179 551 195
rect 517 17 551 145
rect 673 179 707 390
rect 673 129 707 145
rect 751 289 785 306
rect 907 289 941 464
rect 785 255 833 276
rect 751 242 833 255
rect 751 128 785 242
rect 907 239 941 255
rect 985 179 1019 195
rect 985 17 1019 145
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
rect 49 555 83 572
rect 49 538 83 555
rect 127 464 161 498
rect 361 555 395 572
rect 361 538 395 555
rect 673 555 707 572
rect 673 538 707 555
rect 985 555 1019 572
rect 985 538 1019 555
rect 907 464 941 498
rect 283 94 317 128
rect 751 94 785 128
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
rect 37 572 407 578
rect 37 538 49 572
rect 83 538 361 572
rect 395 538 407 572
rect 37 532 407 538
rect 661 572 1031 578
rect 661 538 673 572
rect 707 538 985 572
rect 1019 538 1031 572
rect 661 532 1031 538
rect 115 498 953 504
rect 115 464 127 498
rect 161 464 907 498
rect 941 464 953 498
rect 115 458 953 464
rect 271 128 797 134
rect 271 94 283 128
rect 317 94 751 128
rect 785 94 797 128
rect 271 88 797 94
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
flabel locali s 799 242 833 276 0 FreeSans 54 0 0 0 A1
port 1 nsew signal input
flabel locali s 127 242 161 276 0 FreeSans 54 0 0 0 A2
port 2 nsew signal input
flabel locali s 511 242 545 350 0 FreeSans 54 0 0 0 B1
port 3 nsew signal input
flabel locali s 415 242 449 276 0 FreeSans 54 0 0 0 Y
port 8 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 1152 814
string LEFclass CORE
string LEFsite uctox_hv_site
string LEFsymmetry X Y
string MASKHINTS_HVI 1068 70 1152 303 0 0 1152 70
string MASKHINTS_HVNTM 0 254 1152 303 1068 70 1152 254
string MASKHINTS_NSDM 0 242 1152 303 0 82 12 242 1056 82 1152 242 0 38 1152 82
string MASKHINTS_PSDM 0 436 12 776 1056 436 1152 776 0 303 1152 436
<< end >>
