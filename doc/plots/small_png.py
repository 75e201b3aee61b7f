import io

from PIL import Image

LIMIT_BYTES = 100_000


def save(figure, path):
    """Write the figure as a 64-colour PNG, about a quarter of matplotlib's own file."""
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", facecolor="white")
    buffer.seek(0)
    image = Image.open(buffer).convert("RGB").quantize(colors=64)
    image.save(path, optimize=True)
    size = path.stat().st_size
    if size > LIMIT_BYTES:
        raise ValueError(f"{path} is {size} bytes, over {LIMIT_BYTES}")
