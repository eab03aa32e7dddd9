magic
tech sky130A
magscale 1 2
timestamp 1577836800
<< checkpaint >>
rect -1260 -1308 2700 2122
<< nwell >>
rect 0 303 1440 852
<< pwell >>
rect 0 0 1440 303
<< mvnmos >>
rect 94 107 194 217
rect 250 107 350 217
rect 406 107 506 217
rect 562 107 662 217
rect 718 107 818 217
rect 874 107 974 217
rect 1030 107 1130 217
rect 1186 107 1286 217
<< mvpmos >>
rect 94 385 194 751
rect 250 385 350 751
rect 406 385 506 751
rect 562 385 662 751
rect 718 385 818 751
rect 874 385 974 751
<< mvndiff >>
rect 37 179 94 217
rect 37 145 49 179
rect 83 145 94 179
rect 37 107 94 145
rect 194 179 250 217
rect 194 145 205 179
rect 239 145 250 179
rect 194 107 250 145
rect 350 179 406 217
rect 350 145 361 179
rect 395 145 406 179
rect 350 107 406 145
rect 506 179 562 217
rect 506 145 517 179
rect 551 145 562 179
rect 506 107 562 145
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
rect 1130 179 1186 217
rect 1130 145 1141 179
rect 1175 145 1186 179
rect 1130 107 1186 145
rect 1286 179 1343 217
rect 1286 145 1297 179
rect 1331 145 1343 179
rect 1286 107 1343 145
<< mvpdiff >>
rect 37 721 94 751
rect 37 687 49 721
rect 83 687 94 721
rect 37 653 94 687
rect 37 619 49 653
rect 83 619 94 653
rect 37 585 94 619
rect 37 551 49 585
rect 83 551 94 585
rect 37 517 94 551
rect 37 483 49 517
rect 83 483 94 517
rect 37 449 94 483
rect 37 415 49 449
rect 83 415 94 449
rect 37 385 94 415
rect 194 721 250 751
rect 194 687 205 721
rect 239 687 250 721
rect 194 653 250 687
rect 194 619 205 653
rect 239 619 250 653
rect 194 585 250 619
rect 194 551 205 585
rect 239 551 250 585
rect 194 517 250 551
rect 194 483 205 517
rect 239 483 250 517
rect 194 449 250 483
rect 194 415 205 449
rect 239 415 250 449
rect 194 385 250 415
rect 350 721 406 751
rect 350 687 361 721
rect 395 687 406 721
rect 350 653 406 687
rect 350 619 361 653
rect 395 619 406 653
rect 350 585 406 619
rect 350 551 361 585
rect 395 551 406 585
rect 350 517 406 551
rect 350 483 361 517
rect 395 483 406 517
rect 350 449 406 483
rect 350 415 361 449
rect 395 415 406 449
rect 350 385 406 415
rect 506 721 562 751
rect 506 687 517 721
rect 551 687 562 721
rect 506 653 562 687
rect 506 619 517 653
rect 551 619 562 653
rect 506 585 562 619
rect 506 551 517 585
rect 551 551 562 585
rect 506 517 562 551
rect 506 483 517 517
rect 551 483 562 517
rect 506 449 562 483
rect 506 415 517 449
rect 551 415 562 449
rect 506 385 562 415
rect 662 721 718 751
rect 662 687 673 721
rect 707 687 718 721
rect 662 653 718 687
rect 662 619 673 653
rect 707 619 718 653
rect 662 585 718 619
rect 662 551 673 585
rect 707 551 718 585
rect 662 517 718 551
rect 662 483 673 517
rect 707 483 718 517
rect 662 449 718 483
rect 662 415 673 449
rect 707 415 718 449
rect 662 385 718 415
rect 818 721 874 751
rect 818 687 829 721
rect 863 687 874 721
rect 818 653 874 687
rect 818 619 829 653
rect 863 619 874 653
rect 818 585 874 619
rect 818 551 829 585
rect 863 551 874 585
rect 818 517 874 551
rect 818 483 829 517
rect 863 483 874 517
rect 818 449 874 483
rect 818 415 829 449
rect 863 415 874 449
rect 818 385 874 415
rect 974 721 1031 751
rect 974 687 985 721
rect 1019 687 1031 721
rect 974 653 1031 687
rect 974 619 985 653
rect 1019 619 1031 653
rect 974 585 1031 619
rect 974 551 985 585
rect 1019 551 1031 585
rect 974 517 1031 551
rect 974 483 985 517
rect 1019 483 1031 517
rect 974 449 1031 483
rect 974 415 985 449
rect 1019 415 1031 449
rect 974 385 1031 415
<< mvndiffc >>
rect 49 145 83 179
rect 205 145 239 179
rect 361 145 395 179
rect 517 145 551 179
rect 673 145 707 179
rect 829 145 863 179
rect 985 145 1019 179
rect 1141 145 1175 179
rect 1297 145 1331 179
<< mvpdiffc >>
rect 49 687 83 721
rect 49 619 83 653
rect 49 551 83 585
rect 49 483 83 517
rect 49 415 83 449
rect 205 687 239 721
rect 205 619 239 653
rect 205 551 239 585
rect 205 483 239 517
rect 205 415 239 449
rect 361 687 395 721
rect 361 619 395 653
rect 361 551 395 585
rect 361 483 395 517
rect 361 415 395 449
rect 517 687 551 721
rect 517 619 551 653
rect 517 551 551 585
rect 517 483 551 517
rect 517 415 551 449
rect 673 687 707 721
rect 673 619 707 653
rect 673 551 707 585
rect 673 483 707 517
rect 673 415 707 449
rect 829 687 863 721
rect 829 619 863 653
rect 829 551 863 585
rect 829 483 863 517
rect 829 415 863 449
rect 985 687 1019 721
rect 985 619 1019 653
rect 985 551 1019 585
rect 985 483 1019 517
rect 985 415 1019 449
<< poly >>
rect 94 751 194 777
rect 250 751 350 777
rect 406 751 506 777
rect 562 751 662 777
rect 718 751 818 777
rect 874 751 974 777
rect 94 299 194 385
rect 250 299 350 385
rect 406 299 506 385
rect 562 299 662 385
rect 718 299 818 385
rect 874 299 974 385
rect 94 289 1286 299
rect 94 255 127 289
rect 161 255 439 289
rect 473 255 751 289
rect 785 255 1063 289
rect 1097 255 1286 289
rect 94 245 1286 255
rect 94 217 194 245
rect 250 217 350 245
rect 406 217 506 245
rect 562 217 662 245
rect 718 217 818 245
rect 874 217 974 245
rect 1030 217 1130 245
rect 1186 217 1286 245
rect 94 81 194 107
rect 250 81 350 107
rect 406 81 506 107
rect 562 81 662 107
rect 718 81 818 107
rect 874 81 974 107
rect 1030 81 1130 107
rect 1186 81 1286 107
<< polycont >>
rect 127 255 161 289
rect 439 255 473 289
rect 751 255 785 289
rect 1063 255 1097 289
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
rect 1409 797 1440 831
rect 49 721 83 797
rect 49 653 83 687
rect 49 585 83 619
rect 49 517 83 551
rect 49 449 83 483
rect 205 721 239 737
rect 205 653 239 687
rect 205 585 239 619
rect 205 517 239 551
rect 205 449 239 483
rect 49 399 83 415
rect 127 289 161 424
rect 127 202 161 255
rect 49 179 83 195
rect 361 721 395 797
rect 361 653 395 687
rect 361 585 395 619
rect 361 517 395 551
rect 361 449 395 483
rect 239 415 257 424
rect 205 316 257 415
rect 361 399 395 415
rect 517 721 551 737
rect 517 653 551 687
rect 517 585 551 619
rect 517 517 551 551
rect 517 449 551 483
rect 205 276 239 316
rect 205 179 239 242
rect 439 289 473 306
rect 439 202 473 255
rect 49 17 83 145
rect 205 129 239 145
rect 361 179 395 195
rect 517 276 551 415
rect 673 721 707 797
rect 673 653 707 687
rect 673 585 707 619
rect 673 517 707 551
rect 673 449 707 483
rect 673 399 707 415
rect 829 721 863 737
rect 829 653 863 687
rect 829 585 863 619
rect 829 517 863 551
rect 829 449 863 483
rect 517 179 551 242
rect 751 289 785 306
rect 751 202 785 255
rect 361 17 395 145
rect 517 129 551 145
rect 673 179 707 195
rect 829 276 863 415
rect 985 721 1019 797
rect 985 653 1019 687
rect 985 585 1019 619
rect 985 517 1019 551
rect 985 449 1019 483
rect 985 399 1019 415
rect 829 179 863 242
rect 1063 289 1097 306
rect 1063 202 1097 255
rect 673 17 707 145
rect 829 129 863 145
rect 985 179 1019 195
rect 1141 179 1175 242
rect 985 17 1019 145
rect 1141 129 1175 145
rect 1297 179 1331 195
rect 1297 17 1331 145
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
rect 1409 -17 1440 17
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
rect 127 168 161 202
rect 205 242 239 276
rect 439 168 473 202
rect 517 242 551 276
rect 751 168 785 202
rect 829 242 863 276
rect 1063 168 1097 202
rect 1141 242 1175 276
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
<< metal1 >>
rect 0 831 1440 862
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
rect 1409 797 1440 831
rect 0 766 1440 797
rect 193 276 1187 282
rect 193 242 205 276
rect 239 242 517 276
rect 551 242 829 276
rect 863 242 1141 276
rect 1175 242 1187 276
rect 193 236 1187 242
rect 115 202 1109 208
rect 115 168 127 202
rect 161 168 439 202
rect 473 168 751 202
rect 785 168 1063 202
rect 1097 168 1109 202
rect 115 162 1109 168
rect 0 17 1440 48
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
rect 1409 -17 1440 17
rect 0 -48 1440 -17
<< labels >>
flabel metal1 s 0 -48 1440 48 0 FreeSans 224 0 0 0 VGND
port 2 nsew ground bidirectional
flabel metal1 s 0 766 1440 862 0 FreeSans 224 0 0 0 VPWR
port 5 nsew power bidirectional
flabel nwell s 0 303 1440 814 0 FreeSans 1344 0 0 0 VPB
port 4 nsew power bidirectional
flabel pwell s 0 0 1440 303 0 FreeSans 1600 0 0 0 VNB
port 3 nsew ground bidirectional
flabel locali s 127 239 161 424 0 FreeSans 54 0 0 0 A
port 1 nsew signal input
flabel locali s 223 316 257 424 0 FreeSans 54 0 0 0 Y
port 6 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 1440 814
string LEFclass CORE
string LEFsite uctox_hv_site
string LEFsymmetry X Y
string MASKHINTS_HVI 1380 70 1440 303 0 0 1440 70
string MASKHINTS_HVNTM 0 254 1440 303 1380 70 1440 254
string MASKHINTS_NSDM 0 242 1440 303 0 82 12 242 1368 82 1440 242 0 38 1440 82
string MASKHINTS_PSDM 0 360 12 776 1056 360 1440 776 0 303 1440 360
<< end >>
