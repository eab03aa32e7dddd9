function: inv
drive: 0
supply: 3.3
