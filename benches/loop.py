import os
import resource
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from mdll import measure, ringsweep, spice  # noqa: E402

N = 16
F_REF = 250e6
T_REF = 1 / F_REF
F_OUT = N * F_REF
PHASE_ERROR = 30e-12
STEP = 40e-12
T_STEP = 100e-9
T_STOP = 180e-9
T_STOP_ACQUIRE = 1600e-9
CYCLES = 10
EDGE = 50e-12
R_SOURCE = 500


def compile_logic(folder, preset_code):
    """Compiles mdll_ctrl for d_cosim into the run folder, with a preset band if given."""
    root = spice.ROOT
    command = ["iverilog", "-g2012", "-o", str(folder / "ctrl.vvp")]
    if preset_code is not None:
        command += ["-P", "mdll_ctrl_cosim.PresetLoad=1", "-P", f"mdll_ctrl_cosim.PresetCode={preset_code}"]
    command += [str(root / "rtl/mdll_ctrl.sv"), str(root / "benches/cosim/mdll_ctrl_cosim.sv")]
    subprocess.run(command, check=True)


def deck(env, vctrl_start, acquire, t_stop):
    # the acquisition run is long, so it stops 100 ns after the pump is enabled
    timer = ("Btimer 0 timer I = {time > 50n && v(xmdll.cp_en) > vdd/2 ? 10u : 0}\n"
             "Ctimer timer 0 1p\nRtimer timer 0 1g\n") if acquire else ""
    stop = "stop when v(timer) > 1\n" if acquire else ""
    root = spice.ROOT
    initial = "" if acquire else f".ic v(xmdll.vctrl)={vctrl_start:.5f}"
    return f"""mdll closed loop at 4.0 GHz
.include {env['header']}
.include {env['netlist']}
.include {root}/build/netlists/kitcells.spice
.include {root}/spice/ctrl.spice
.include {root}/spice/mdll.spice

* the dynamic nodes of div and pfd have no dc path, so the operating point needs a shunt
.option rshunt=1e10

Vdd vdd 0 {{vdd}}
Vss vss 0 0
Iref vdd iref 20u
Vrst rst_n 0 pwl(0 0 2n 0 2.05n {{vdd}})
Vref ref_src 0 pwl({spice.reference_pwl(env['vdd'], 1e-9, t_stop, T_REF, EDGE, STEP, T_STEP)})
Rref ref_src ref_in {R_SOURCE}
Xmdll ref_in iref rst_n vss vss vss vss vdd clk_out vdd vss mdll
Cload clk_out vss {{20f*cscale}}
{initial}
{timer}
.control
set num_threads=1
{stop}tran 0.5p {t_stop:.4e} 0 2p
let tend = time[length(time)-1]
echo tran_end $&tend
wrdata loop.txt v(clk_out) v(xmdll.rpfd) v(xmdll.fb) v(xmdll.vctrl) i(vdd)
.endc
.end
"""


def figures(folder, vdd, t_stop):
    wave = measure.read_wrdata(folder / "loop.txt", ["out", "ref", "fb", "vctrl", "idd"])
    t = wave["time"]
    level = vdd / 2
    out = measure.crossings(t, wave["out"], level, "rise")
    ref = measure.crossings(t, wave["ref"], level, "rise")
    fb = measure.crossings(t, wave["fb"], level, "rise")

    window = ref[-(CYCLES + 1):]
    locked, errors = measure.lock_test(out, ref, fb, N, cycles=CYCLES)
    # clk_out follows ph5 without inversion, so the first rising edge after
    # rpfd ends the period that the injection stretched or shortened
    spe = measure.static_phase_error(out, ref, N, cycles=CYCLES)
    spur = measure.reference_spur_dbc(out[out < window[-1]], F_REF, N, cycles=CYCLES)
    power = measure.power_mw(t, wave["idd"], vdd, window[0], window[-1])
    return {
        "out": out,
        "ref": ref,
        "fb": fb,
        "locked": locked,
        "spe_ps": spe * 1e12,
        "spur_dbc": spur,
        "power_mw": power,
        "pfd_error_ps": errors[-1] * 1e12,
    }


def main():
    env = spice.corner_environment()
    acquire = float(os.environ.get("SIGNOFF_ACQUIRE", "0")) > 0
    folder = env["dir"]
    spice.write_spiceinit(folder)

    band = ringsweep.band_for(F_OUT)
    vctrl_start = band["vctrl"] + PHASE_ERROR * F_OUT**2 / (N * band["kvco"])
    t_stop = T_STOP_ACQUIRE if acquire else T_STOP

    compile_logic(folder, None if acquire else band["code"])
    path = folder / "loop.sp"
    path.write_text(deck(env, vctrl_start, acquire, t_stop))
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    log = spice.run(path, folder, tstop=None if acquire else t_stop)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before

    result = figures(folder, env["vdd"], t_stop)
    if acquire:
        for line in log.splitlines():
            if line.startswith("mdll_ctrl:"):
                print("acquire: " + line.split(":", 1)[1].strip())
        locked_at = measure.lock_time(result["out"], result["ref"], result["fb"], N)
        print("acquire: lock within 5 ps " + (f"from {locked_at * 1e9:.1f} ns" if locked_at else "not reached"))
    print(f"band: code {band['code']} centres {F_OUT/1e9:.1f} GHz at vctrl {band['vctrl']:.3f} V, "
          f"oscillator gain {band['kvco']/1e6:.0f} MHz/V")
    if not acquire:
        print(f"start: vctrl {vctrl_start:.3f} V")
    reached = spice.end_time(log, folder / "loop.log")
    print(f"cpu: {cpu:.0f} s for {reached*1e9:.0f} ns")
    for name in ("locked", "spe_ps", "spur_dbc", "power_mw"):
        print(f"{name} = {result[name]:.4g}")


if __name__ == "__main__":
    main()
