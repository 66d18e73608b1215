import re
from pathlib import Path

FREF = 500e6
FREF_RANGE = (487.5e6, 512.5e6)
RATIO = 32
WINDOW = (0.35, 0.85)
RECENTRE = (0.45, 0.75)
HOLD_V = 0.6

# pump and filter
ICP_PER_CODE = [200e-6 + code * 400e-6 / 7 for code in range(8)]
ICP = 400e-6
R = 3620
C1 = 4.397e-11
C2 = 1.832e-12


def read_icp_table(path=Path(__file__).resolve().parents[2] / "rtl/nakar_icp_table.svh"):
    """Pump code per band, band 0 first, from the generated table that nakar_ctrl includes (band 31 first)."""
    match = re.search(r"ICP_TABLE\s*=\s*\{([^}]*)\}", Path(path).read_text())
    codes = [int(code) for code in re.findall(r"3'd(\d)", match.group(1))] if match else []
    if len(codes) != 32 or len(re.findall(r"[^,\s]+", match.group(1))) != 32:
        raise ValueError(f"{path} holds no ICP_TABLE of 32 codes")
    return codes[::-1]


ICP_TABLE = read_icp_table()

# tail legs of 0.25 mA
I1_LEGS = 8
I2_LEGS = 14
I3_LEGS = 16
