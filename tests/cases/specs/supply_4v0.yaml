function: inv
drive: 1
supply: 4.0
