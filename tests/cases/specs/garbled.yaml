function: inv
drive: [1, 2
supply: 3.3
