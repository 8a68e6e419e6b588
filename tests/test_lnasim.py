from benches import lnasim


def test_nodesets_leave_out_the_kits_internal_nodes():
    state = {"v(xdut.vbias)": 0.794, "v(xdut.xcore.x26.t)": 1.9, "v(xdut.xcore.x26.s1)": 1e-9, "v(xdut.xcore.x0.dt)": 0.0,
             "v(xdut.xcore.x5.1)": 1.79, "v(outp)": 1.79, "v(l.xdut.lep#branch)": 2.5e-3, "v(xdut.xbias.t1)": 0.5}
    assert lnasim.nodeset_terms(state) == ["v(xdut.vbias)=0.794", "v(outp)=1.79", "v(xdut.xbias.t1)=0.5"]
