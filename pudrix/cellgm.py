from pudrix import bench, model


def figures():
    yield "gm_us", model.characterise(bench.header(), model.CODE)["gm"] * 1e6


if __name__ == "__main__":
    bench.main(figures)
