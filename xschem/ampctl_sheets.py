from sheets import Sheet, symbol

PEAKDET = [("vdd", "io"), ("vss", "io"), ("dp", "in"), ("dn", "in"), ("ibdet", "in"), ("ibset", "in"), ("vpk", "out")]
OTA = [("vdd", "io"), ("vss", "io"), ("inp", "in"), ("inn", "in"), ("ibota", "in"), ("out", "out")]
AMPCTL = [("vdd", "io"), ("vss", "io"), ("dp", "in"), ("dn", "in"), ("iclamp", "in"), ("ibset", "in"),
          ("ibota", "in"), ("ibdet", "in"), ("itail", "out")]

P = dict(
    wf="4u", lf="1u",
    wu="2u", lu="4u",
    rcm_l="50.6e-6", ccm="36.5e-6", chold="36.5e-6",
    rref_l="300e-6",
    m_diode=5, m_sig=2, m_sink=7,
    ota_mbias=10, wp="2u", lp="4u", win="10u", lin="1u", rota_l="291.7e-6", wl="2u", ll="10u", ccomp="115.5e-6",
    wst="40u", lst="1u", rst_l="38.4e-6",
    rset_model="rppd", rset_w="1e-6", rset_l="78.5e-6",
    rset_note="20.4k rppd, like the loads and the bias",
    wrep="8u", rrep_l="192e-6", wfollow="2u", lfollow="1u", ccl="36.5e-6",
)


def peakdet(p):
    s = Sheet(PEAKDET)
    s.note(-400, 50, "DETECTOR")
    s.mos("n", "MFOLLOWP", 0, 200, "vdd", "dp", "vpk", "vss", p["wf"], p["lf"], note="0.5 uA/um average")
    s.mos("n", "MFOLLOWN", 250, 200, "vdd", "dn", "vpk", "vss", p["wf"], p["lf"], note="0.5 uA/um average")
    s.cap("CHOLD", 500, 200, "vpk", "vss", p["chold"], p["chold"], note="2 pF, 13 mV ripple")
    s.mos("n", "MHOLD", 750, 200, "vpk", "bias", "vss", "vss", p["wu"], p["lu"], m=p["m_sig"], note="4 uA hold discharge")

    s.note(-400, 350, "REPLICA AND SET-POINT")
    s.res("rhigh", "RSENSEP", 0, 500, "dp", "vcm", "0.5e-6", p["rcm_l"], note="150k each")
    s.res("rhigh", "RSENSEN", 250, 500, "dn", "vcm", "0.5e-6", p["rcm_l"])
    s.cap("CSENSE", 500, 500, "vcm", "vss", p["ccm"], p["ccm"], note="2 pF, 1 MHz pole")
    s.mos("n", "MREPLICA", 750, 500, "vdd", "vcm", "replica", "vss", p["wf"], p["lf"], note="1 uA/um, one conducting follower")
    s.res(p["rset_model"], "RSET", 1000, 500, "ibset", "replica", p["rset_w"], p["rset_l"], note=p["rset_note"])
    s.mos("n", "MSINK", 1250, 500, "replica", "bias", "vss", "vss", p["wu"], p["lu"], m=p["m_sink"], note="14 uA, replica plus ibset")
    s.note(0, 620, "The set-point level sits on the ibset pin, so only gates may load it.")

    s.note(-400, 650, "BIAS")
    s.res("rppd", "RLIFT", 0, 800, "ibdet", "bias", "1e-6", p["rref_l"], note="77.6k lifts vref to about 1.65 V")
    s.mos("n", "MDIODE", 250, 800, "bias", "bias", "vss", "vss", p["wu"], p["lu"], m=p["m_diode"], note="2 uA per unit")
    s.write("hodxo_peakdet")
    symbol("hodxo_peakdet", PEAKDET)


def ota(p):
    s = Sheet(OTA)
    s.note(-400, 50, "BIAS")
    s.mos("n", "MBIAS", 0, 200, "ibota", "ibota", "vss", "vss", p["wu"], p["lu"], m=p["ota_mbias"], note="0.5 uA per unit")
    s.mos("n", "MTURN", 250, 200, "pbias", "ibota", "vss", "vss", "1u", p["lu"], note="ibota / 20")
    s.mos("p", "MPBIAS", 500, 200, "pbias", "pbias", "vdd", "vdd", p["wp"], p["lp"])
    s.mos("p", "MTAIL", 750, 200, "tail", "pbias", "vdd", "vdd", p["wp"], p["lp"], note="0.25 uA tail")

    s.note(-400, 350, "INPUT PAIR")
    s.res("rppd", "RDEGENP", 0, 500, "tail", "sourcep", "0.5e-6", p["rota_l"], note="150k rppd, Gm about 2.1 uS")
    s.res("rppd", "RDEGENN", 250, 500, "tail", "sourcen", "0.5e-6", p["rota_l"])
    s.mos("p", "MINP", 500, 500, "mirror", "inp", "sourcep", "sourcep", p["win"], p["lin"], note="well on source")
    s.mos("p", "MINN", 750, 500, "out", "inn", "sourcen", "sourcen", p["win"], p["lin"], note="well on source")
    s.note(0, 620, "Gm over CCOMP sets the loop crossover, 3.7 to 6.5 kHz, well under the 19.2 kHz envelope pole.")

    s.note(-400, 650, "LOAD AND COMPENSATION")
    s.mos("n", "MLOADP", 500, 800, "mirror", "mirror", "vss", "vss", p["wl"], p["ll"], note="long for gain")
    s.mos("n", "MLOADN", 750, 800, "out", "mirror", "vss", "vss", p["wl"], p["ll"])
    s.cap("CCOMP", 1000, 800, "out", "vss", p["ccomp"], p["ccomp"], note="20 pF, dominant pole")
    s.write("hodxo_ota")
    symbol("hodxo_ota", OTA)


def ampctl(p):
    s = Sheet(AMPCTL)
    s.note(-400, 50, "DETECTOR AND OTA")
    s.sub("hodxo_peakdet", "xdetector", 100, 200, PEAKDET, ["vdd", "vss", "dp", "dn", "ibdet", "ibset", "vpk"])
    s.sub("hodxo_ota", "xota", 500, 200, OTA, ["vdd", "vss", "vpk", "ibset", "ibota", "vctl"], note="inn on the set-point level")

    s.note(-400, 350, "STEERING PAIR AND CLAMP")
    s.res("rppd", "RDEGENCTL", 0, 500, "iclamp", "ctlsource", "1e-6", p["rst_l"], note="10k, Gm about 24 uS")
    s.res("rppd", "RDEGENREF", 250, 500, "iclamp", "refsource", "1e-6", p["rst_l"])
    s.mos("p", "MCTL", 500, 500, "itail", "vctl", "ctlsource", "iclamp", p["wst"], p["lst"], note="wells on iclamp")
    s.mos("p", "MREF", 750, 500, "vss", "ibdet", "refsource", "iclamp", p["wst"], p["lst"], note="gate on vref")
    s.note(0, 620, "The vref gate sits on the ibdet pin, about 1.65 V above vss, over the master drop.")

    s.note(-400, 650, "REPLICA BIAS")
    s.mos("n", "MBIASREP", 0, 800, "prep", "ibota", "vss", "vss", "12u", "4u", ng=6, note="6 OTA units, 3 uA")
    s.mos("p", "MDIODEREP", 250, 800, "prep", "prep", "vdd", "vdd", "4u", "2u", ng=2)
    s.mos("p", "MTAILREP", 500, 800, "repsource", "prep", "vdd", "vdd", "10u", "2u", ng=5, note="7.5 uA, iclamp / 5")
    s.mos("p", "MPULL", 750, 800, "clampgate", "prep", "vdd", "vdd", "2u", "8u", note="0.37 uA")

    s.note(-400, 950, "STEERING REPLICA AT THE EDGE")
    s.res("rppd", "RREPCTL", 0, 1100, "repsource", "repctl", "1e-6", p["rrep_l"], note="50k, 5 x RDEGENCTL")
    s.res("rppd", "RREPREF", 250, 1100, "repsource", "repref", "1e-6", p["rrep_l"])
    s.mos("p", "MREPCTL", 500, 1100, "vss", "edge", "repctl", "repsource", p["wrep"], p["lst"], note="MCTL / 5")
    s.mos("p", "MREPREF", 750, 1100, "refleak", "ibdet", "repref", "repsource", p["wrep"], p["lst"], note="MREF / 5")
    s.mos("n", "MLEAK", 1000, 1100, "refleak", "refleak", "vss", "vss", "2u", "4u")
    s.mos("n", "MLEAKOUT", 1250, 1100, "clampgate", "refleak", "vss", "vss", "10u", "4u", ng=5,
          note="x5, holds MREPREF at 1% of the tail")
    s.cap("CCLAMP", 1500, 1100, "clampgate", "vss", p["ccl"], p["ccl"], note="2 pF, servo pole")
    s.note(0, 1220, "The servo sets edge where the replica of MREF carries 1% of its tail.")

    s.note(-400, 1250, "CONTROL CLAMP")
    s.mos("n", "MFOLLOWEDGE", 0, 1400, "vdd", "clampgate", "edge", "vss", p["wfollow"], p["lfollow"])
    s.mos("n", "MSINKEDGE", 250, 1400, "edge", "ibota", "vss", "vss", "1u", "4u", note="0.25 uA, the OTA tail")
    s.mos("n", "MCLAMP", 500, 1400, "vdd", "clampgate", "vctl", "vss", p["wfollow"], p["lfollow"],
          note="as MFOLLOWEDGE")
    s.note(0, 1520, "While the swing is below the set-point the OTA sinks its whole tail, and MCLAMP")
    s.note(0, 1540, "holds vctl at edge. Above it vctl rises into the steering range and MCLAMP is off.")
    s.write("hodxo_ampctl")
    symbol("hodxo_ampctl", AMPCTL)


if __name__ == "__main__":
    peakdet(P)
    ota(P)
    ampctl(P)
