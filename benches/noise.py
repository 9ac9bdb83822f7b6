import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ossicle import model, sim  # noqa: E402

CODE = sim.PART_CODE
PIN = -30.0

# The quad gates are AC-coupled, so the switches are held by forcing their gate nets about
# VB_QUAD. The header selects KLU, which does not run .noise, so this deck takes the sparse solver.
NOISE_DECK = """* IF noise with the switches held each way, at the part's code
{header}
.include "{netlist}"
.include "{top}"
.param state=1 hold=0.3

vdd VDD 0 {{vdd}}
iref VDD IREF 50u
vtrim0 TRIM0 0 0
vtrim1 TRIM1 0 0
vtrim2 TRIM2 0 0
vtrim3 TRIM3 0 {{vdd}}

* RF source noiseless, so the model adds its noise in both sidebands
vin RFSP 0 dc 0 ac 1
rsp RFSP RF_P 50 noisy=0
rsn 0 RF_N 50 noisy=0
rlop LO_P 0 50
rlon LO_N 0 50

xdut VDD 0 RF_P RF_N LO_P LO_N IF_P IF_N IREF TRIM0 TRIM1 TRIM2 TRIM3 mixer

vholdp xdut.xquad.qp VHOLDREF dc {{state*hold}}
vholdn xdut.xquad.qn VHOLDREF dc {{-state*hold}}
ebias VHOLDREF 0 xdut.vb_quad 0 1

rnextp IF_P VGNEXT 1k
rnextn IF_N VGNEXT 1k
cnextp IF_P 0 0.5p
cnextn IF_N 0 0.5p

.noise v(if_p,if_n) vin lin 1 250meg 250meg
.option sparse

.control
{steps}
.endc
.end
"""


def noise_steps():
    """Each held state's IF noise, and its gain at 250 MHz from the EMF and from the pins."""
    steps = []
    for state, sign in zip(model.NOISE_STATES, (1, -1)):
        if sign < 0:
            steps += ["alterparam state=-1", "reset"]
        steps += ["run",
                  f"let if_noise_{state} = onoise_spectrum",
                  f"let held_gain_{state} = onoise_spectrum / inoise_spectrum",
                  f"print if_noise_{state} held_gain_{state}",
                  "ac lin 1 250meg 250meg",
                  f"let held_gain_pins_{state} = mag(v(if_p) - v(if_n)) / mag(v(rf_p) - v(rf_n))",
                  f"print held_gain_pins_{state}"]
    return steps


def held_noise(header_text, netlist, folder):
    deck = NOISE_DECK.format(header=header_text, netlist=netlist, top=sim.TOP, steps="\n".join(noise_steps()))
    sim.run(deck, folder, "noise")
    return Path(folder) / "noise.log"


def main():
    paths = sim.environment()
    work = paths["SIGNOFF_DIR"]
    netlist = paths["SIGNOFF_NETLIST"]
    header_text = sim.header(paths["SIGNOFF_HEADER"])

    # HELD NOISE AND CONVERSION GAIN, SAME CORNER
    with ThreadPoolExecutor(2) as pool:
        noise_job = pool.submit(held_noise, header_text, netlist, work / "noise")
        tone_job = pool.submit(sim.one_tone, header_text, netlist, CODE, PIN, work / "tone", model.TONE_START, model.TONE_WINDOW)
        noise_log, tone = noise_job.result(), tone_job.result()

    for name, value in model.noise_figures(noise_log, tone).items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    sim.bench(main, "noise")
