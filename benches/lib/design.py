FREF = 500e6
FREF_RANGE = (487.5e6, 512.5e6)
RATIO = 32
WINDOW = (0.35, 0.85)
RECENTRE = (0.45, 0.75)
HOLD_V = 0.6

# pump and filter
ICP_PER_CODE = [200e-6 + code * 400e-6 / 7 for code in range(8)]
ICP = 400e-6
R = 4.36e3
C1 = 36.5e-12
C2 = 1.52e-12

# tail legs of 0.25 mA
I1_LEGS = 5
I2_LEGS = 6
I3_LEGS = 16
