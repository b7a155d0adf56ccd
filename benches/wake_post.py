"""Wake-up time of the bias currents."""

from report import figure, read, trim_report

from meas.settling import settling_time, slowest

EN_STEP = 20e-9
NAMES = {
    "i_gm": "Gm collectors",
    "i_tail": "quad tail",
    "i_quad": "quad collectors",
    "i_supply": "supply, mostly the IF buffer",
    "i_iref": "iref branch",
}

# Report the trim
trim_report()

# Settle each current to 2 %
run = read("wake.txt")
settlings = {}
for name, label in NAMES.items():
    settlings[name] = settling_time(run["time"], run[name], EN_STEP)
    print(f"{label}: final {settlings[name].final * 1e3:.4f} mA, "
          f"settled after {settlings[name].time * 1e9:.1f} ns", flush=True)

# Report the reference that the bench applies
figure("iref_ua", abs(settlings["i_iref"].final) * 1e6)

# Report the slowest
name, result = slowest(settlings)
print(f"slowest: {NAMES[name]}", flush=True)
figure("wake_ns", result.time * 1e9)
