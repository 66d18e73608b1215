FREF = 500e6
FREF_RANGE = (487.5e6, 512.5e6)
RATIO = 32
WINDOW = (0.35, 0.85)
RECENTRE = (0.45, 0.75)
HOLD_V = 0.6

# pump and filter
ICP_PER_CODE = [200e-6 + code * 400e-6 / 7 for code in range(8)]
# pump code per band, band 0 first, the same as ICP_TABLE in rtl/nakar_ctrl.sv
ICP_TABLE = [2, 3, 3, 3, 3, 3, 3, 4, 4, 4, 4, 4, 4, 5, 5, 5, 5, 5, 5, 6, 5, 6, 6, 6, 6, 7, 7, 6, 7, 7, 7, 7]
ICP = 400e-6
R = 3620
C1 = 4.397e-11
C2 = 1.832e-12

# tail legs of 0.25 mA
I1_LEGS = 8
I2_LEGS = 10
I3_LEGS = 16
