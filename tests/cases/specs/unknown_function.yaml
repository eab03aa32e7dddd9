function: xor9
drive: 1
supply: 3.3
