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
rect 94 409 194 751
rect 250 409 350 751
rect 406 409 506 751
rect 562 409 662 751
rect 718 409 818 751
rect 874 409 974 751
rect 1030 409 1130 751
rect 1186 409 1286 751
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
rect 37 733 94 751
rect 37 699 49 733
rect 83 699 94 733
rect 37 665 94 699
rect 37 631 49 665
rect 83 631 94 665
rect 37 597 94 631
rect 37 563 49 597
rect 83 563 94 597
rect 37 529 94 563
rect 37 495 49 529
rect 83 495 94 529
rect 37 461 94 495
rect 37 427 49 461
rect 83 427 94 461
rect 37 409 94 427
rect 194 733 250 751
rect 194 699 205 733
rect 239 699 250 733
rect 194 665 250 699
rect 194 631 205 665
rect 239 631 250 665
rect 194 597 250 631
rect 194 563 205 597
rect 239 563 250 597
rect 194 529 250 563
rect 194 495 205 529
rect 239 495 250 529
rect 194 461 250 495
rect 194 427 205 461
rect 239 427 250 461
rect 194 409 250 427
rect 350 733 406 751
rect 350 699 361 733
rect 395 699 406 733
rect 350 665 406 699
rect 350 631 361 665
rect 395 631 406 665
rect 350 597 406 631
rect 350 563 361 597
rect 395 563 406 597
rect 350 529 406 563
rect 350 495 361 529
rect 395 495 406 529
rect 350 461 406 495
rect 350 427 361 461
rect 395 427 406 461
rect 350 409 406 427
rect 506 733 562 751
rect 506 699 517 733
rect 551 699 562 733
rect 506 665 562 699
rect 506 631 517 665
rect 551 631 562 665
rect 506 597 562 631
rect 506 563 517 597
rect 551 563 562 597
rect 506 529 562 563
rect 506 495 517 529
rect 551 495 562 529
rect 506 461 562 495
rect 506 427 517 461
rect 551 427 562 461
rect 506 409 562 427
rect 662 733 718 751
rect 662 699 673 733
rect 707 699 718 733
rect 662 665 718 699
rect 662 631 673 665
rect 707 631 718 665
rect 662 597 718 631
rect 662 563 673 597
rect 707 563 718 597
rect 662 529 718 563
rect 662 495 673 529
rect 707 495 718 529
rect 662 461 718 495
rect 662 427 673 461
rect 707 427 718 461
rect 662 409 718 427
rect 818 733 874 751
rect 818 699 829 733
rect 863 699 874 733
rect 818 665 874 699
rect 818 631 829 665
rect 863 631 874 665
rect 818 597 874 631
rect 818 563 829 597
rect 863 563 874 597
rect 818 529 874 563
rect 818 495 829 529
rect 863 495 874 529
rect 818 461 874 495
rect 818 427 829 461
rect 863 427 874 461
rect 818 409 874 427
rect 974 733 1030 751
rect 974 699 985 733
rect 1019 699 1030 733
rect 974 665 1030 699
rect 974 631 985 665
rect 1019 631 1030 665
rect 974 597 1030 631
rect 974 563 985 597
rect 1019 563 1030 597
rect 974 529 1030 563
rect 974 495 985 529
rect 1019 495 1030 529
rect 974 461 1030 495
rect 974 427 985 461
rect 1019 427 1030 461
rect 974 409 1030 427
rect 1130 733 1186 751
rect 1130 699 1141 733
rect 1175 699 1186 733
rect 1130 665 1186 699
rect 1130 631 1141 665
rect 1175 631 1186 665
rect 1130 597 1186 631
rect 1130 563 1141 597
rect 1175 563 1186 597
rect 1130 529 1186 563
rect 1130 495 1141 529
rect 1175 495 1186 529
rect 1130 461 1186 495
rect 1130 427 1141 461
rect 1175 427 1186 461
rect 1130 409 1186 427
rect 1286 733 1343 751
rect 1286 699 1297 733
rect 1331 699 1343 733
rect 1286 665 1343 699
rect 1286 631 1297 665
rect 1331 631 1343 665
rect 1286 597 1343 631
rect 1286 563 1297 597
rect 1331 563 1343 597
rect 1286 529 1343 563
rect 1286 495 1297 529
rect 1331 495 1343 529
rect 1286 461 1343 495
rect 1286 427 1297 461
rect 1331 427 1343 461
rect 1286 409 1343 427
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
rect 49 699 83 733
rect 49 631 83 665
rect 49 563 83 597
rect 49 495 83 529
rect 49 427 83 461
rect 205 699 239 733
rect 205 631 239 665
rect 205 563 239 597
rect 205 495 239 529
rect 205 427 239 461
rect 361 699 395 733
rect 361 631 395 665
rect 361 563 395 597
rect 361 495 395 529
rect 361 427 395 461
rect 517 699 551 733
rect 517 631 551 665
rect 517 563 551 597
rect 517 495 551 529
rect 517 427 551 461
rect 673 699 707 733
rect 673 631 707 665
rect 673 563 707 597
rect 673 495 707 529
rect 673 427 707 461
rect 829 699 863 733
rect 829 631 863 665
rect 829 563 863 597
rect 829 495 863 529
rect 829 427 863 461
rect 985 699 1019 733
rect 985 631 1019 665
rect 985 563 1019 597
rect 985 495 1019 529
rect 985 427 1019 461
rect 1141 699 1175 733
rect 1141 631 1175 665
rect 1141 563 1175 597
rect 1141 495 1175 529
rect 1141 427 1175 461
rect 1297 699 1331 733
rect 1297 631 1331 665
rect 1297 563 1331 597
rect 1297 495 1331 529
rect 1297 427 1331 461
<< poly >>
rect 94 751 194 777
rect 250 751 350 777
rect 406 751 506 777
rect 562 751 662 777
rect 718 751 818 777
rect 874 751 974 777
rect 1030 751 1130 777
rect 1186 751 1286 777
rect 94 299 194 409
rect 250 299 350 409
rect 406 299 506 409
rect 562 299 662 409
rect 718 299 818 409
rect 874 299 974 409
rect 1030 299 1130 409
rect 1186 299 1286 409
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
rect 49 733 83 797
rect 49 665 83 699
rect 49 597 83 631
rect 49 529 83 563
rect 49 461 83 495
rect 49 411 83 427
rect 205 733 239 749
rect 205 665 239 699
rect 205 597 239 631
rect 205 529 239 563
rect 205 461 239 495
rect 205 424 239 427
rect 361 733 395 797
rect 361 665 395 699
rect 361 597 395 631
rect 361 529 395 563
rect 361 461 395 495
rect 127 289 161 424
rect 127 202 161 255
rect 49 179 83 195
rect 205 316 257 424
rect 361 411 395 427
rect 517 733 551 749
rect 517 665 551 699
rect 517 597 551 631
rect 517 529 551 563
rect 517 461 551 495
rect 205 276 239 316
rect 205 179 239 242
rect 439 289 473 306
rect 439 202 473 255
rect 49 17 83 145
rect 205 129 239 145
rect 361 179 395 195
rect 517 276 551 427
rect 673 733 707 797
rect 673 665 707 699
rect 673 597 707 631
rect 673 529 707 563
rect 673 461 707 495
rect 673 411 707 427
rect 829 733 863 749
rect 829 665 863 699
rect 829 597 863 631
rect 829 529 863 563
rect 829 461 863 495
rect 517 179 551 242
rect 751 289 785 306
rect 751 202 785 255
rect 361 17 395 145
rect 517 129 551 145
rect 673 179 707 195
rect 829 276 863 427
rect 985 733 1019 797
rect 985 665 1019 699
rect 985 597 1019 631
rect 985 529 1019 563
rect 985 461 1019 495
rect 985 411 1019 427
rect 1141 733 1175 749
rect 1141 665 1175 699
rect 1141 597 1175 631
rect 1141 529 1175 563
rect 1141 461 1175 495
rect 829 179 863 242
rect 1063 289 1097 306
rect 1063 202 1097 255
rect 673 17 707 145
rect 829 129 863 145
rect 985 179 1019 195
rect 1141 276 1175 427
rect 1297 733 1331 797
rect 1297 665 1331 699
rect 1297 597 1331 631
rect 1297 529 1331 563
rect 1297 461 1331 495
rect 1297 411 1331 427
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
string MASKHINTS_PSDM 0 384 12 776 1368 384 1440 776 0 303 1440 384
<< end >>
