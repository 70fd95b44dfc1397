import sys
import tempfile
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot  # noqa: E402
import numpy  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from santilo.ngspice import read_table, run  # noqa: E402

SPICE = ROOT / "channel" / "stripline.spice"
PLOT = ROOT / "doc" / "plots" / "channel_loss.png"

# Each stimulus drives its own copy of the channel, and the copies share only ground.
DECK = f"""* channel loss and crosstalk
.include {SPICE}
* VICTIM DRIVEN AT ITS NEAR END
Vvictim victim_drive 0 dc 0 ac 1
Rvictim_drive victim_drive vn1 50
Xthrough an1 vn1 bn1 af1 vf1 bf1 0 channel_coupled
Ran1 an1 0 50
Rbn1 bn1 0 50
Raf1 af1 0 50
Rvf1 vf1 0 50
Rbf1 bf1 0 50
* AGGRESSOR B DRIVEN AT ITS FAR END
Vb b_drive 0 dc 0 ac 1
Rb_drive b_drive bf2 50
Xcounter an2 vn2 bn2 af2 vf2 bf2 0 channel_coupled
Ran2 an2 0 50
Rvn2 vn2 0 50
Rbn2 bn2 0 50
Raf2 af2 0 50
Rvf2 vf2 0 50
* AGGRESSOR A DRIVEN AT ITS NEAR END
Va a_drive 0 dc 0 ac 1
Ra_drive a_drive an3 50
Xalong an3 vn3 bn3 af3 vf3 bf3 0 channel_coupled
Rvn3 vn3 0 50
Rbn3 bn3 0 50
Raf3 af3 0 50
Rvf3 vf3 0 50
Rbf3 bf3 0 50
.control
set wr_singlescale
set wr_vecnames
ac lin 400 10meg 4g
let through = db(2*v(vf1))
let next = db(2*v(vf2))
let fext = db(2*v(vf3))
wrdata channel_loss.txt through next fext
.endc
.end
"""


def main():
    with tempfile.TemporaryDirectory() as folder:
        run(DECK, folder, "channel_loss", minutes=2)
        table = read_table(Path(folder) / "channel_loss.txt", ["frequency", "through", "next", "fext"])
    gigahertz = table["frequency"] / 1e9
    loss = -numpy.interp(0.8, gigahertz, table["through"])

    figure, axes = pyplot.subplots(figsize=(8, 5), dpi=100)
    axes.plot(gigahertz, table["through"], label="victim |S21|")
    axes.plot(gigahertz, table["next"], label="NEXT, aggressor B at the victim's far end")
    axes.plot(gigahertz, table["fext"], label="FEXT, aggressor A at the victim's far end")
    axes.plot([0.8], [-loss], "o", color="black")
    axes.annotate(f"{loss:.2f} dB at 800 MHz", (0.8, -loss), xytext=(12, 8), textcoords="offset points")
    axes.set_xlim(0, 4)
    axes.set_ylim(-70, 0)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("magnitude between 50 ohm ports (dB)")
    axes.set_title("Channel model: ngspice ac of channel/stripline.spice")
    axes.grid(True, alpha=0.3)
    axes.legend(loc="lower left")
    figure.tight_layout()
    PLOT.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(PLOT)
    print(f"wrote {PLOT.relative_to(ROOT)}, victim loss {loss:.2f} dB at 800 MHz")


if __name__ == "__main__":
    main()
