magic
tech sky130A
magscale 1 2
timestamp 1577836800
<< checkpaint >>
rect -1260 -1308 1644 2122
<< nwell >>
rect 0 303 384 852
<< pwell >>
rect 0 0 384 303
<< mvnmos >>
rect 90 107 294 217
<< mvpmos >>
rect 90 377 294 751
<< mvndiff >>
rect 37 179 90 217
rect 37 145 45 179
rect 79 145 90 179
rect 37 107 90 145
rect 294 179 347 217
rect 294 145 305 179
rect 339 145 347 179
rect 294 107 347 145
<< mvpdiff >>
rect 37 717 90 751
rect 37 683 45 717
rect 79 683 90 717
rect 37 649 90 683
rect 37 615 45 649
rect 79 615 90 649
rect 37 581 90 615
rect 37 547 45 581
rect 79 547 90 581
rect 37 513 90 547
rect 37 479 45 513
rect 79 479 90 513
rect 37 445 90 479
rect 37 411 45 445
rect 79 411 90 445
rect 37 377 90 411
rect 294 717 347 751
rect 294 683 305 717
rect 339 683 347 717
rect 294 649 347 683
rect 294 615 305 649
rect 339 615 347 649
rect 294 581 347 615
rect 294 547 305 581
rect 339 547 347 581
rect 294 513 347 547
rect 294 479 305 513
rect 339 479 347 513
rect 294 445 347 479
rect 294 411 305 445
rect 339 411 347 445
rect 294 377 347 411
<< mvndiffc >>
rect 45 145 79 179
rect 305 145 339 179
<< mvpdiffc >>
rect 45 683 79 717
rect 45 615 79 649
rect 45 547 79 581
rect 45 479 79 513
rect 45 411 79 445
rect 305 683 339 717
rect 305 615 339 649
rect 305 547 339 581
rect 305 479 339 513
rect 305 411 339 445
<< poly >>
rect 90 751 294 777
rect 90 351 294 377
rect 90 330 156 351
rect 90 296 106 330
rect 140 296 156 330
rect 90 286 156 296
rect 228 289 294 299
rect 228 255 244 289
rect 278 255 294 289
rect 228 243 294 255
rect 90 217 294 243
rect 90 81 294 107
<< polycont >>
rect 106 296 140 330
rect 244 255 278 289
<< locali >>
rect 0 797 31 831
rect 65 797 127 831
rect 161 797 223 831
rect 257 797 319 831
rect 353 797 384 831
rect 45 717 79 797
rect 45 649 79 683
rect 45 581 79 615
rect 45 513 79 547
rect 45 445 79 479
rect 305 717 339 733
rect 305 649 339 683
rect 305 581 339 615
rect 305 513 339 547
rect 305 445 339 479
rect 45 395 79 411
rect 244 411 305 424
rect 244 390 339 411
rect 106 330 140 346
rect 106 202 140 296
rect 244 289 278 390
rect 244 239 278 255
rect 45 179 140 202
rect 79 168 140 179
rect 305 179 339 195
rect 45 129 79 145
rect 305 17 339 145
rect 0 -17 31 17
rect 65 -17 127 17
rect 161 -17 223 17
rect 257 -17 319 17
rect 353 -17 384 17
<< viali >>
rect 31 797 65 831
rect 127 797 161 831
rect 223 797 257 831
rect 319 797 353 831
rect 31 -17 65 17
rect 127 -17 161 17
rect 223 -17 257 17
rect 319 -17 353 17
<< metal1 >>
rect 0 831 384 862
rect 0 797 31 831
rect 65 797 127 831
rect 161 797 223 831
rect 257 797 319 831
rect 353 797 384 831
rect 0 766 384 797
rect 0 17 384 48
rect 0 -17 31 17
rect 65 -17 127 17
rect 161 -17 223 17
rect 257 -17 319 17
rect 353 -17 384 17
rect 0 -48 384 -17
<< labels >>
flabel metal1 s 0 -48 384 48 0 FreeSans 224 0 0 0 VGND
port 1 nsew ground bidirectional
flabel metal1 s 0 766 384 862 0 FreeSans 224 0 0 0 VPWR
port 4 nsew power bidirectional
flabel nwell s 0 303 384 814 0 FreeSans 1344 0 0 0 VPB
port 3 nsew power bidirectional
flabel pwell s 0 0 384 303 0 FreeSans 1600 0 0 0 VNB
port 2 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 384 814
string LEFclass CORE SPACER
string LEFsite uctox_hv_site
string LEFsymmetry X Y
string MASKHINTS_HVI 0 0 384 70
string MASKHINTS_HVNTM 0 254 384 303
string MASKHINTS_NSDM 0 242 384 303 0 82 12 242 372 82 384 242 0 38 384 82
string MASKHINTS_PSDM 0 352 12 776 372 352 384 776 0 303 384 352
<< end >>
