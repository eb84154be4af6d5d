"""Metal and cut rules that the tiler routes by, as plain records that each kit fills."""

from dataclasses import dataclass


@dataclass(frozen=True)
class Metal:
    """Sizes in nm and areas in nm2. A wide rule applies beside a line wider than its width over a longer run."""

    name: str
    width: int
    space: int
    wide: tuple = ()  # (width, run, space), widest last
    area: int = 0

    def spacing(self, width, run):
        """Space that a line of this width and run needs beside another."""
        space = self.space
        for wide_width, wide_run, wide_space in self.wide:
            if width > wide_width and run > wide_run:
                space = max(space, wide_space)
        return space


@dataclass(frozen=True)
class Cut:
    """A via between the metal below and the metal above, one square cut size.

    Each enclosure is (end cap, side): the end cap on the two sides across a line and the side value along it.
    """

    name: str
    below: str
    above: str
    size: int
    space: int
    below_enclosure: tuple
    above_enclosure: tuple
