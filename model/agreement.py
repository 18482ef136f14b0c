import argparse
import statistics
import sys
from pathlib import Path

from model.parameters import CORNERS, ParameterError, printed

# the model's sigma must lie within this share of the extracted core's
AGREEMENT = 0.25


def samples(folder, bench, corner):
    """Each sample's printed offset and named draw, in sample order."""
    runs = sorted((folder / "spec" / bench).glob(f"{corner}_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if not runs:
        raise ParameterError(f"{folder}/spec/{bench} holds no sample at {corner}")
    return {int(run.name.rsplit("_", 1)[1]): (printed(run / "command.log", "offset_mv"), printed(run / "command.log", "draw_mv"))
            for run in runs}


def compare(folder, corner):
    transistors, model = samples(folder, "offset", corner), samples(folder, "model", corner)
    if transistors.keys() != model.keys():
        raise ParameterError(f"{corner}: the offset and model benches ran other samples")
    unpaired = [sample for sample in transistors if transistors[sample][1] != model[sample][1]]
    if unpaired:
        raise ParameterError(f"{corner}: samples {unpaired} drew another threshold on the named device in the two benches")
    measured = [transistors[sample][0] for sample in sorted(transistors)]
    predicted = [model[sample][0] for sample in sorted(model)]
    sigma_measured, sigma_predicted = statistics.stdev(measured), statistics.stdev(predicted)
    return {"samples": len(measured), "sigma_extracted": sigma_measured, "sigma_model": sigma_predicted,
            "ratio": sigma_predicted / sigma_measured, "correlation": statistics.correlation(measured, predicted)}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Model against extracted offset, sample by sample, at every corner.")
    parser.add_argument("folder", type=Path, help="the folder of a signoff run of signoff/howlatch.toml")
    arguments = parser.parse_args(argv)
    print("| Corner | Samples | Extracted sigma (mV) | Model sigma (mV) | Model / extracted | Correlation |")
    print("|---|---|---|---|---|---|")
    worst = 0.0
    try:
        for corner in CORNERS:
            result = compare(arguments.folder, corner)
            worst = max(worst, abs(result["ratio"] - 1))
            print(f"| {corner} | {result['samples']} | {result['sigma_extracted']:.3f} | {result['sigma_model']:.3f} | "
                  f"{result['ratio']:.3f} | {result['correlation']:.3f} |")
    except (ParameterError, statistics.StatisticsError) as error:
        print(f"model agreement: {error}", file=sys.stderr)
        return 1
    verdict = "within" if worst <= AGREEMENT else "outside"
    print(f"model agreement: every sample paired; worst corner {worst:.1%} from the extracted sigma, {verdict} {AGREEMENT:.0%}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
