import numpy as np


def network(frequency, gm, ct, cp, ls, rl, q=30, cs=0.0, ohm_per_nh=0.3):
    """Exact input branch, Lg from Im(Zin) = 0; returns Lg, S11 and S21 into 50 ohm."""
    w = 2 * np.pi * frequency
    ys = 1 / (1j * w * ls + ohm_per_nh * ls / 1e-9) + 1j * w * cs
    branch = 1j * w * ct * ys / (1j * w * ct + gm + ys)
    gate = 1 / (1j * w * cp + branch)
    lg = -gate.imag / w
    zin = gate + 1j * w * lg + w * lg / q
    s11 = 20 * np.log10(abs((zin - 50) / (zin + 50)))
    drain = gm * ys / (1j * w * ct + gm + ys)
    load = 1 / (1 / rl + 1 / 50)
    s21 = 20 * np.log10(2 * abs(drain * load * gate / (50 + zin)))
    return lg, s11, s21


def input_s11(frequency, gm, ct, cp, ls, lg, q=30, ohm_per_nh=0.3):
    w = 2 * np.pi * frequency
    ys = 1 / (1j * w * ls + ohm_per_nh * ls / 1e-9)
    gate = 1 / (1j * w * cp + 1j * w * ct * ys / (1j * w * ct + gm + ys))
    zin = gate + 1j * w * lg + w * lg / q
    return 20 * np.log10(abs((zin - 50) / (zin + 50)))


if __name__ == "__main__":
    # case 1, gain against the bondwire
    for ls in (0.3e-9, 0.5e-9, 1e-9):
        lg, s11, s21 = network(5.25e9, 29e-3, 103e-15, 100e-15, ls, 130)
        print(f"case 1: Ls {ls * 1e9:.1f} nH, Lg {lg * 1e9:.2f} nH, S11 {s11:.1f} dB, S21 {s21:.1f} dB")

    # case 4, a view that lacks 60 fF of the true Cp
    true_lg = network(5.25e9, 29e-3, 103e-15, 100e-15, 0.5e-9, 130)[0]
    view_lg = network(5.25e9, 29e-3, 103e-15, 40e-15, 0.5e-9, 130)[0]
    s11 = input_s11(5.25e9, 29e-3, 103e-15, 100e-15, 0.5e-9, view_lg)
    print(f"case 4: Lg {true_lg * 1e9:.2f} nH on the die, {view_lg * 1e9:.2f} nH from the view, S11 {s11:.1f} dB with the latter")
