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
rect 92 107 292 217
rect 348 107 548 217
rect 604 107 804 217
rect 860 107 1060 217
<< mvpmos >>
rect 92 377 292 751
rect 348 377 548 751
rect 604 377 804 751
rect 860 377 1060 751
<< mvndiff >>
rect 39 179 92 217
rect 39 145 47 179
rect 81 145 92 179
rect 39 107 92 145
rect 292 179 348 217
rect 292 145 303 179
rect 337 145 348 179
rect 292 107 348 145
rect 548 179 604 217
rect 548 145 559 179
rect 593 145 604 179
rect 548 107 604 145
rect 804 179 860 217
rect 804 145 815 179
rect 849 145 860 179
rect 804 107 860 145
rect 1060 179 1113 217
rect 1060 145 1071 179
rect 1105 145 1113 179
rect 1060 107 1113 145
<< mvpdiff >>
rect 39 717 92 751
rect 39 683 47 717
rect 81 683 92 717
rect 39 649 92 683
rect 39 615 47 649
rect 81 615 92 649
rect 39 581 92 615
rect 39 547 47 581
rect 81 547 92 581
rect 39 513 92 547
rect 39 479 47 513
rect 81 479 92 513
rect 39 445 92 479
rect 39 411 47 445
rect 81 411 92 445
rect 39 377 92 411
rect 292 717 348 751
rect 292 683 303 717
rect 337 683 348 717
rect 292 649 348 683
rect 292 615 303 649
rect 337 615 348 649
rect 292 581 348 615
rect 292 547 303 581
rect 337 547 348 581
rect 292 513 348 547
rect 292 479 303 513
rect 337 479 348 513
rect 292 445 348 479
rect 292 411 303 445
rect 337 411 348 445
rect 292 377 348 411
rect 548 717 604 751
rect 548 683 559 717
rect 593 683 604 717
rect 548 649 604 683
rect 548 615 559 649
rect 593 615 604 649
rect 548 581 604 615
rect 548 547 559 581
rect 593 547 604 581
rect 548 513 604 547
rect 548 479 559 513
rect 593 479 604 513
rect 548 445 604 479
rect 548 411 559 445
rect 593 411 604 445
rect 548 377 604 411
rect 804 717 860 751
rect 804 683 815 717
rect 849 683 860 717
rect 804 649 860 683
rect 804 615 815 649
rect 849 615 860 649
rect 804 581 860 615
rect 804 547 815 581
rect 849 547 860 581
rect 804 513 860 547
rect 804 479 815 513
rect 849 479 860 513
rect 804 445 860 479
rect 804 411 815 445
rect 849 411 860 445
rect 804 377 860 411
rect 1060 717 1113 751
rect 1060 683 1071 717
rect 1105 683 1113 717
rect 1060 649 1113 683
rect 1060 615 1071 649
rect 1105 615 1113 649
rect 1060 581 1113 615
rect 1060 547 1071 581
rect 1105 547 1113 581
rect 1060 513 1113 547
rect 1060 479 1071 513
rect 1105 479 1113 513
rect 1060 445 1113 479
rect 1060 411 1071 445
rect 1105 411 1113 445
rect 1060 377 1113 411
<< mvndiffc >>
rect 47 145 81 179
rect 303 145 337 179
rect 559 145 593 179
rect 815 145 849 179
rect 1071 145 1105 179
<< mvpdiffc >>
rect 47 683 81 717
rect 47 615 81 649
rect 47 547 81 581
rect 47 479 81 513
rect 47 411 81 445
rect 303 683 337 717
rect 303 615 337 649
rect 303 547 337 581
rect 303 479 337 513
rect 303 411 337 445
rect 559 683 593 717
rect 559 615 593 649
rect 559 547 593 581
rect 559 479 593 513
rect 559 411 593 445
rect 815 683 849 717
rect 815 615 849 649
rect 815 547 849 581
rect 815 479 849 513
rect 815 411 849 445
rect 1071 683 1105 717
rect 1071 615 1105 649
rect 1071 547 1105 581
rect 1071 479 1105 513
rect 1071 411 1105 445
<< poly >>
rect 92 751 292 777
rect 348 751 548 777
rect 604 751 804 777
rect 860 751 1060 777
rect 92 351 292 377
rect 226 330 292 351
rect 92 289 158 299
rect 92 255 108 289
rect 142 255 158 289
rect 226 296 242 330
rect 276 296 292 330
rect 226 286 292 296
rect 348 351 548 377
rect 604 351 804 377
rect 348 330 414 351
rect 348 296 364 330
rect 398 296 414 330
rect 738 330 804 351
rect 348 286 414 296
rect 482 289 548 299
rect 92 243 158 255
rect 482 255 498 289
rect 532 255 548 289
rect 482 243 548 255
rect 92 217 292 243
rect 348 217 548 243
rect 604 289 670 299
rect 604 255 620 289
rect 654 255 670 289
rect 738 296 754 330
rect 788 296 804 330
rect 738 286 804 296
rect 860 351 1060 377
rect 860 330 926 351
rect 860 296 876 330
rect 910 296 926 330
rect 860 286 926 296
rect 994 289 1060 299
rect 604 243 670 255
rect 994 255 1010 289
rect 1044 255 1060 289
rect 994 243 1060 255
rect 604 217 804 243
rect 860 217 1060 243
rect 92 81 292 107
rect 348 81 548 107
rect 604 81 804 107
rect 860 81 1060 107
<< polycont >>
rect 108 255 142 289
rect 242 296 276 330
rect 364 296 398 330
rect 498 255 532 289
rect 620 255 654 289
rect 754 296 788 330
rect 876 296 910 330
rect 1010 255 1044 289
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
rect 47 717 81 733
rect 47 649 81 683
rect 47 581 81 615
rect 47 513 81 547
rect 47 445 81 479
rect 303 717 337 797
rect 303 649 337 683
rect 303 581 337 615
rect 303 513 337 547
rect 303 445 337 479
rect 81 411 142 424
rect 47 390 142 411
rect 559 717 593 733
rect 559 649 593 683
rect 559 581 593 615
rect 559 513 593 547
rect 559 445 593 479
rect 303 395 337 411
rect 498 411 559 424
rect 815 717 849 797
rect 815 649 849 683
rect 815 581 849 615
rect 815 513 849 547
rect 815 445 849 479
rect 593 411 654 424
rect 108 289 142 390
rect 498 390 654 411
rect 1071 717 1105 733
rect 1071 649 1105 683
rect 1071 581 1105 615
rect 1071 513 1105 547
rect 1071 445 1105 479
rect 815 395 849 411
rect 1010 411 1071 424
rect 108 239 142 255
rect 242 330 276 346
rect 242 202 276 296
rect 364 330 398 346
rect 364 202 398 296
rect 498 289 532 390
rect 498 239 532 255
rect 620 289 654 390
rect 1010 390 1105 411
rect 620 239 654 255
rect 754 330 788 346
rect 47 179 81 195
rect 242 179 398 202
rect 754 202 788 296
rect 876 330 910 346
rect 876 202 910 296
rect 1010 289 1044 390
rect 1010 239 1044 255
rect 242 168 303 179
rect 47 17 81 145
rect 337 168 398 179
rect 559 179 593 195
rect 303 129 337 145
rect 754 179 910 202
rect 754 168 815 179
rect 559 17 593 145
rect 849 168 910 179
rect 1071 179 1105 195
rect 815 129 849 145
rect 1071 17 1105 145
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
port 1 nsew ground bidirectional
flabel metal1 s 0 766 1152 862 0 FreeSans 224 0 0 0 VPWR
port 4 nsew power bidirectional
flabel nwell s 0 303 1152 814 0 FreeSans 1344 0 0 0 VPB
port 3 nsew power bidirectional
flabel pwell s 0 0 1152 303 0 FreeSans 1600 0 0 0 VNB
port 2 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 1152 814
string LEFclass CORE SPACER
string LEFsite uctox_hv_site
string LEFsymmetry X Y
string MASKHINTS_HVI 0 70 2 303 1150 70 1152 303 0 0 1152 70
string MASKHINTS_HVNTM 0 254 1152 303 0 70 2 254 1150 70 1152 254
string MASKHINTS_NSDM 0 242 1152 303 0 82 14 242 1138 82 1152 242 0 38 1152 82
string MASKHINTS_PSDM 0 352 14 776 1138 352 1152 776 0 303 1152 352
<< end >>
