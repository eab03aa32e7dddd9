magic
tech sky130A
magscale 1 2
timestamp 1577836800
<< checkpaint >>
rect -1260 -1308 2796 2122
<< nwell >>
rect 0 303 1536 852
<< pwell >>
rect 0 0 1536 303
<< mvnmos >>
rect 406 107 506 217
rect 562 107 662 217
rect 874 107 974 217
rect 1030 107 1130 217
rect 1186 107 1286 217
rect 1342 107 1442 217
<< mvpmos >>
rect 94 457 194 751
rect 250 457 350 751
rect 406 457 506 751
rect 718 399 818 751
rect 874 399 974 751
rect 1030 399 1130 751
rect 1186 399 1286 751
rect 1342 399 1442 751
<< mvndiff >>
rect 349 179 406 217
rect 349 145 361 179
rect 395 145 406 179
rect 349 107 406 145
rect 506 179 562 217
rect 506 145 517 179
rect 551 145 562 179
rect 506 107 562 145
rect 662 179 719 217
rect 662 145 673 179
rect 707 145 719 179
rect 662 107 719 145
rect 817 179 874 217
rect 817 145 829 179
rect 863 145 874 179
rect 817 107 874 145
rect 974 179 1030 217
rect 974 145 985 179
rect 1019 145 1030 179
rect 974 107 1030 145
rect 1130 179 1186 217
rect 1130 145 1141 179
rect 1175 145 1186 179
rect 1130 107 1186 145
rect 1286 179 1342 217
rect 1286 145 1297 179
rect 1331 145 1342 179
rect 1286 107 1342 145
rect 1442 179 1499 217
rect 1442 145 1453 179
rect 1487 145 1499 179
rect 1442 107 1499 145
<< mvpdiff >>
rect 37 723 94 751
rect 37 689 49 723
rect 83 689 94 723
rect 37 655 94 689
rect 37 621 49 655
rect 83 621 94 655
rect 37 587 94 621
rect 37 553 49 587
rect 83 553 94 587
rect 37 519 94 553
rect 37 485 49 519
rect 83 485 94 519
rect 37 457 94 485
rect 194 723 250 751
rect 194 689 205 723
rect 239 689 250 723
rect 194 655 250 689
rect 194 621 205 655
rect 239 621 250 655
rect 194 587 250 621
rect 194 553 205 587
rect 239 553 250 587
rect 194 519 250 553
rect 194 485 205 519
rect 239 485 250 519
rect 194 457 250 485
rect 350 723 406 751
rect 350 689 361 723
rect 395 689 406 723
rect 350 655 406 689
rect 350 621 361 655
rect 395 621 406 655
rect 350 587 406 621
rect 350 553 361 587
rect 395 553 406 587
rect 350 519 406 553
rect 350 485 361 519
rect 395 485 406 519
rect 350 457 406 485
rect 506 723 563 751
rect 506 689 517 723
rect 551 689 563 723
rect 506 655 563 689
rect 506 621 517 655
rect 551 621 563 655
rect 506 587 563 621
rect 506 553 517 587
rect 551 553 563 587
rect 506 519 563 553
rect 506 485 517 519
rect 551 485 563 519
rect 506 457 563 485
rect 661 728 718 751
rect 661 694 673 728
rect 707 694 718 728
rect 661 660 718 694
rect 661 626 673 660
rect 707 626 718 660
rect 661 592 718 626
rect 661 558 673 592
rect 707 558 718 592
rect 661 524 718 558
rect 661 490 673 524
rect 707 490 718 524
rect 661 456 718 490
rect 661 422 673 456
rect 707 422 718 456
rect 661 399 718 422
rect 818 728 874 751
rect 818 694 829 728
rect 863 694 874 728
rect 818 660 874 694
rect 818 626 829 660
rect 863 626 874 660
rect 818 592 874 626
rect 818 558 829 592
rect 863 558 874 592
rect 818 524 874 558
rect 818 490 829 524
rect 863 490 874 524
rect 818 456 874 490
rect 818 422 829 456
rect 863 422 874 456
rect 818 399 874 422
rect 974 728 1030 751
rect 974 694 985 728
rect 1019 694 1030 728
rect 974 660 1030 694
rect 974 626 985 660
rect 1019 626 1030 660
rect 974 592 1030 626
rect 974 558 985 592
rect 1019 558 1030 592
rect 974 524 1030 558
rect 974 490 985 524
rect 1019 490 1030 524
rect 974 456 1030 490
rect 974 422 985 456
rect 1019 422 1030 456
rect 974 399 1030 422
rect 1130 728 1186 751
rect 1130 694 1141 728
rect 1175 694 1186 728
rect 1130 660 1186 694
rect 1130 626 1141 660
rect 1175 626 1186 660
rect 1130 592 1186 626
rect 1130 558 1141 592
rect 1175 558 1186 592
rect 1130 524 1186 558
rect 1130 490 1141 524
rect 1175 490 1186 524
rect 1130 456 1186 490
rect 1130 422 1141 456
rect 1175 422 1186 456
rect 1130 399 1186 422
rect 1286 728 1342 751
rect 1286 694 1297 728
rect 1331 694 1342 728
rect 1286 660 1342 694
rect 1286 626 1297 660
rect 1331 626 1342 660
rect 1286 592 1342 626
rect 1286 558 1297 592
rect 1331 558 1342 592
rect 1286 524 1342 558
rect 1286 490 1297 524
rect 1331 490 1342 524
rect 1286 456 1342 490
rect 1286 422 1297 456
rect 1331 422 1342 456
rect 1286 399 1342 422
rect 1442 728 1499 751
rect 1442 694 1453 728
rect 1487 694 1499 728
rect 1442 660 1499 694
rect 1442 626 1453 660
rect 1487 626 1499 660
rect 1442 592 1499 626
rect 1442 558 1453 592
rect 1487 558 1499 592
rect 1442 524 1499 558
rect 1442 490 1453 524
rect 1487 490 1499 524
rect 1442 456 1499 490
rect 1442 422 1453 456
rect 1487 422 1499 456
rect 1442 399 1499 422
<< mvndiffc >>
rect 361 145 395 179
rect 517 145 551 179
rect 673 145 707 179
rect 829 145 863 179
rect 985 145 1019 179
rect 1141 145 1175 179
rect 1297 145 1331 179
rect 1453 145 1487 179
<< mvpdiffc >>
rect 49 689 83 723
rect 49 621 83 655
rect 49 553 83 587
rect 49 485 83 519
rect 205 689 239 723
rect 205 621 239 655
rect 205 553 239 587
rect 205 485 239 519
rect 361 689 395 723
rect 361 621 395 655
rect 361 553 395 587
rect 361 485 395 519
rect 517 689 551 723
rect 517 621 551 655
rect 517 553 551 587
rect 517 485 551 519
rect 673 694 707 728
rect 673 626 707 660
rect 673 558 707 592
rect 673 490 707 524
rect 673 422 707 456
rect 829 694 863 728
rect 829 626 863 660
rect 829 558 863 592
rect 829 490 863 524
rect 829 422 863 456
rect 985 694 1019 728
rect 985 626 1019 660
rect 985 558 1019 592
rect 985 490 1019 524
rect 985 422 1019 456
rect 1141 694 1175 728
rect 1141 626 1175 660
rect 1141 558 1175 592
rect 1141 490 1175 524
rect 1141 422 1175 456
rect 1297 694 1331 728
rect 1297 626 1331 660
rect 1297 558 1331 592
rect 1297 490 1331 524
rect 1297 422 1331 456
rect 1453 694 1487 728
rect 1453 626 1487 660
rect 1453 558 1487 592
rect 1453 490 1487 524
rect 1453 422 1487 456
<< poly >>
rect 94 751 194 777
rect 250 751 350 777
rect 406 751 506 777
rect 718 751 818 777
rect 874 751 974 777
rect 1030 751 1130 777
rect 1186 751 1286 777
rect 1342 751 1442 777
rect 94 299 194 457
rect 250 299 350 457
rect 406 299 506 457
rect 718 299 818 399
rect 874 299 974 399
rect 1030 299 1130 399
rect 1186 299 1286 399
rect 1342 299 1442 399
rect 94 289 662 299
rect 94 255 127 289
rect 161 255 662 289
rect 94 245 662 255
rect 718 289 1442 299
rect 718 255 751 289
rect 785 255 1442 289
rect 718 245 1442 255
rect 406 217 506 245
rect 562 217 662 245
rect 874 217 974 245
rect 1030 217 1130 245
rect 1186 217 1286 245
rect 1342 217 1442 245
rect 406 81 506 107
rect 562 81 662 107
rect 874 81 974 107
rect 1030 81 1130 107
rect 1186 81 1286 107
rect 1342 81 1442 107
<< polycont >>
rect 127 255 161 289
rect 751 255 785 289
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
rect 1217 797 1279 831
rect 1313 797 1375 831
rect 1409 797 1471 831
rect 1505 797 1536 831
rect 49 723 83 739
rect 49 655 83 689
rect 49 587 83 621
rect 49 519 83 553
rect 49 276 83 485
rect 205 723 239 797
rect 205 655 239 689
rect 205 587 239 621
rect 205 519 239 553
rect 205 469 239 485
rect 361 723 395 739
rect 361 655 395 689
rect 361 587 395 621
rect 361 519 395 553
rect 127 289 161 424
rect 127 239 161 255
rect 361 276 395 485
rect 517 723 551 797
rect 517 655 551 689
rect 517 587 551 621
rect 517 519 551 553
rect 517 469 551 485
rect 673 728 707 744
rect 673 660 707 694
rect 673 592 707 626
rect 673 524 707 558
rect 673 456 707 490
rect 511 422 673 424
rect 511 390 707 422
rect 829 728 863 797
rect 829 660 863 694
rect 829 592 863 626
rect 829 524 863 558
rect 829 456 863 490
rect 829 406 863 422
rect 985 728 1019 744
rect 985 660 1019 694
rect 985 592 1019 626
rect 985 524 1019 558
rect 985 456 1019 490
rect 673 350 707 390
rect 985 350 1019 422
rect 1141 728 1175 797
rect 1141 660 1175 694
rect 1141 592 1175 626
rect 1141 524 1175 558
rect 1141 456 1175 490
rect 1141 406 1175 422
rect 1297 728 1331 744
rect 1297 660 1331 694
rect 1297 592 1331 626
rect 1297 524 1331 558
rect 1297 456 1331 490
rect 751 289 785 306
rect 361 179 395 242
rect 361 129 395 145
rect 517 179 551 195
rect 517 17 551 145
rect 673 179 707 242
rect 751 239 785 242
rect 673 129 707 145
rect 829 179 863 195
rect 829 17 863 145
rect 985 179 1019 316
rect 1297 350 1331 422
rect 1453 728 1487 797
rect 1453 660 1487 694
rect 1453 592 1487 626
rect 1453 524 1487 558
rect 1453 456 1487 490
rect 1453 406 1487 422
rect 985 129 1019 145
rect 1141 179 1175 195
rect 1141 17 1175 145
rect 1297 179 1331 316
rect 1297 129 1331 145
rect 1453 179 1487 195
rect 1453 17 1487 145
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
rect 1217 -17 1279 17
rect 1313 -17 1375 17
rect 1409 -17 1471 17
rect 1505 -17 1536 17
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
rect 1279 797 1313 831
rect 1375 797 1409 831
rect 1471 797 1505 831
rect 49 242 83 276
rect 673 316 707 350
rect 985 316 1019 350
rect 361 242 395 276
rect 673 242 707 276
rect 751 255 785 276
rect 751 242 785 255
rect 1297 316 1331 350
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
rect 1279 -17 1313 17
rect 1375 -17 1409 17
rect 1471 -17 1505 17
<< metal1 >>
rect 0 831 1536 862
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
rect 1217 797 1279 831
rect 1313 797 1375 831
rect 1409 797 1471 831
rect 1505 797 1536 831
rect 0 766 1536 797
rect 661 350 1343 356
rect 661 316 673 350
rect 707 316 985 350
rect 1019 316 1297 350
rect 1331 316 1343 350
rect 661 310 1343 316
rect 37 276 797 282
rect 37 242 49 276
rect 83 242 361 276
rect 395 242 673 276
rect 707 242 751 276
rect 785 242 797 276
rect 37 236 797 242
rect 0 17 1536 48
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
rect 1217 -17 1279 17
rect 1313 -17 1375 17
rect 1409 -17 1471 17
rect 1505 -17 1536 17
rect 0 -48 1536 -17
<< labels >>
flabel metal1 s 0 -48 1536 48 0 FreeSans 224 0 0 0 VGND
port 2 nsew ground bidirectional
flabel metal1 s 0 766 1536 862 0 FreeSans 224 0 0 0 VPWR
port 5 nsew power bidirectional
flabel nwell s 0 303 1536 814 0 FreeSans 1344 0 0 0 VPB
port 4 nsew power bidirectional
flabel pwell s 0 0 1536 303 0 FreeSans 1600 0 0 0 VNB
port 3 nsew ground bidirectional
flabel locali s 127 239 161 424 0 FreeSans 54 0 0 0 A
port 1 nsew signal input
flabel locali s 511 390 707 424 0 FreeSans 54 0 0 0 X
port 6 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 1536 814
string LEFclass CORE
string LEFsite uctox_hv_site
string LEFsymmetry X Y
string MASKHINTS_HVI 0 70 312 303 0 0 1536 70
string MASKHINTS_HVNTM 0 254 1536 303 0 70 312 254
string MASKHINTS_NSDM 0 242 1536 303 0 82 324 242 1524 82 1536 242 0 38 1536 82
string MASKHINTS_PSDM 0 432 12 776 0 374 636 432 1524 374 1536 776 0 303 1536 374
<< end >>
