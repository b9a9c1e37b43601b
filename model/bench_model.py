import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "tools"))
import blocks  # noqa: E402
import loop_model  # noqa: E402
import measure  # noqa: E402

NOISE_SEED = 1
JOBS = 2


def main():
    try:
        params = blocks.run(noise=True, jobs=JOBS)
        lowest, figures = loop_model.sndr_db(params, seed=NOISE_SEED, noise=True, jobs=JOBS)
        quiet, quiet_figures = loop_model.sndr_db(params, seed=NOISE_SEED, noise=False, jobs=JOBS)
    except (blocks.BlockError, loop_model.ModelError, measure.MeasureError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    print(f"sndr_db = {lowest:.2f}")
    for tone, figure in zip(loop_model.TONE_BINS, figures):
        print(f"sndr_bin{tone}_db = {figure:.2f}")
    print(f"sndr_noiseless_db = {quiet:.2f}")
    for tone, figure in zip(loop_model.TONE_BINS, quiet_figures):
        print(f"sndr_noiseless_bin{tone}_db = {figure:.2f}")
    for name in loop_model.PARAMETERS:
        print(f"{name} = {params[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
