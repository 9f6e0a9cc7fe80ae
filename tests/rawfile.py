# ----------------------------------------------------------------------------
# rawfile.py : ngspice ASCII raw files of one noise summary point for tests
# ----------------------------------------------------------------------------


def write_summary(path, entries, points=1, flags="real"):
    """A file as ngspice's 'write' gives it with filetype=ascii after a one-point .noise.

    entries is a list of (name, value); frequency comes first.
    """
    entries = [("frequency", 1e4)] + list(entries)
    lines = ["Title: * test", "Date: today", "Plotname: Noise Spectral Density Curves",
             f"Flags: {flags}", f"No. Variables: {len(entries)}", f"No. Points: {points}",
             "Variables:"]
    for index, (name, _) in enumerate(entries):
        kind = "frequency" if index == 0 else "voltage-density"
        lines.append(f"\t{index}\t{name}\t{kind}")
    lines.append("Values:")
    for index, (_, value) in enumerate(entries):
        lines.append(f" {index}\t{value:.15e}" if index == 0 else f"\t{value:.15e}")
    path.write_text("\n".join(lines) + "\n\n")


def macro_summary(input_density=60e-9, gain=40.0, pair=0.5, pseudo=0.3, rrl=0.2, other=0.0):
    """Device entries whose output powers split as given among three groups and other.

    Each group holds two devices of equal power, one with generators named
    like the kit's PSP and r3_cmc devices, so a reader that counts generators
    as devices misses the closure.
    """
    total = input_density * gain
    shares = {"n.xdut.xota.xmpip.nsg13_lv_pmos": pair / 2, "n.xdut.xota.xmpin.nsg13_lv_pmos": pair / 2,
              "n.xdut.xcap.xmrp.nsg13_lv_pmos": pseudo / 2, "n.xdut.xcap.xmrn.nsg13_lv_pmos": pseudo / 2,
              "n.xdut.xrrl.xmpop.nsg13_lv_pmos": rrl / 2, "r.xdut.xrrl.xr5.nr1": rrl / 2,
              "rvcm": other}
    entries = [("inoise_spectrum", input_density)]
    for device, share in shares.items():
        value = total * share ** 0.5
        entries.append((f"onoise_{device}", value))
        if device.startswith("n."):
            entries += [(f"onoise_{device}_flicker", 0.0), (f"onoise_{device}_flicker", value * 0.6),
                        (f"onoise_{device}_idid", value * 0.8)]
        else:
            entries += [(f"onoise_{device}_body 1/f noise", 0.0), (f"onoise_{device}_thermal", value)]
    entries.append(("onoise_spectrum", total))
    return entries
