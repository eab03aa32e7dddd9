function: inv
drive: 1
