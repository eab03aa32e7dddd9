function: inv
drive: 1
supply: 3.3
threshold: low
