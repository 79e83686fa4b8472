from pudrix import bench, measure, model, thd

AMPLITUDES_MVPP = (50, 100, 200, 400, 600, 800)
TRANSISTOR_MVPP = 400


def distortion(deck, name):
    bench.run(deck, name)
    data = measure.read_wrdata(bench.folder() / "thd.txt", ["output"])
    return measure.thd_dbc(data["scale"], data["output"], thd.FREQUENCY, 5, thd.PERIODS)


def figures():
    corner = bench.header()
    parameters = model.characterise(corner, model.CODE)
    yield "model_a3_per_v2", parameters["a3"]
    path = bench.folder() / "pudrix_model.spice"
    path.write_text(model.model_filter(parameters))
    dut = f".include {path}\n{model.DUT}"

    # the tone deck takes the differential peak
    for mvpp in AMPLITUDES_MVPP:
        deck = thd.tone_deck(corner, model.CODE, mvpp / 2000, 0.0, [], dut)
        yield f"model_{mvpp}mvpp_dbc", distortion(deck, f"thd_model_{mvpp}mvpp")
    deck = thd.tone_deck(corner, model.CODE, TRANSISTOR_MVPP / 2000, 0.0, [])
    yield f"transistor_{TRANSISTOR_MVPP}mvpp_dbc", distortion(deck, f"thd_transistor_{TRANSISTOR_MVPP}mvpp")


if __name__ == "__main__":
    bench.main(figures)
