# device table of the lna core with one thick-oxide PCell more than the device_set item names
MOS = {
    "xnt":  ("nmos", 40, 2, 20, "tn", "nr", "vss", "vss"),
    "xfp":  ("nmosHV", 40, 0.5, 8, "tp", "xp", "fop", "vss"),
    "xfn":  ("nmosHV", 40, 0.5, 8, "tp", "xn", "fon", "vss"),
    "xfg":  ("nmosHV", 40, 0.5, 8, "tp", "vg", "vgg", "vss"),
    "xnfg": ("nmosHV", 3, 4, 3, "vgg", "nfr", "vss", "vss"),
    "xmpp": ("pmosHV", 75, 4, 15, "odn", "gpp", "tp", "tp"),
    "xmpn": ("pmosHV", 75, 4, 15, "odp", "gpn", "tp", "tp"),
}
