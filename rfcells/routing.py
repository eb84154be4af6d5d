"""Trunk and branch routes between instance pins, and RF paths along waypoints on the top metals."""

import klayout.db as db

# how far past the pins a trunk may leave the cell, and the step between the rows it tries
TRUNK_REACH = 20000
TRUNK_STEP = 105
TRUNK_ROWS = 400
BRANCH_STEP = 240
BRANCH_TRIES = 40


class RoutingError(RuntimeError):
    pass


def wider(region, width):
    """The parts of a region wider than width."""
    half = width // 2 + 1
    return region.sized(-half).sized(half) & region


def grow(box, grid):
    """Box with its edges moved outwards onto the grid."""
    return db.Box(grid * (box.left // grid), grid * (box.bottom // grid), -grid * (-box.right // grid),
                  -grid * (-box.top // grid))


class Router:
    """Routes nets of one top cell over what its instances and earlier nets have drawn."""

    def __init__(self, drawing, top):
        self.drawing = drawing
        self.top = top
        self.kit = drawing.kit
        self.metals = drawing.kit.METALS
        self.order = list(self.metals)
        self.cuts = {cut.below: cut for cut in drawing.kit.CUTS}
        self.owners = {layer: [] for layer in self.metals}
        self.placed = {layer: db.Region() for layer in self.metals}
        self.placed_cuts = {cut.name: db.Region() for cut in drawing.kit.CUTS}

    # metal drawn so far

    def add_instance(self, name, instance):
        for layer in self.metals:
            region = db.Region(instance.cell.begin_shapes_rec(self.drawing.layer(layer))).transformed(instance.trans)
            if not region.is_empty():
                self.owners[layer].append((f"instance {name}", region.merged()))
                self.placed[layer] += region
        for cut in self.kit.CUTS:
            self.placed_cuts[cut.name] += db.Region(
                instance.cell.begin_shapes_rec(self.drawing.layer(cut.name))).transformed(instance.trans)

    def blocker(self, layer, box, net, own):
        """The owner of the first metal of another net that lies too close to box, or None."""
        metal = self.metals[layer]
        width, run = sorted((box.width(), box.height()))
        spaces = [(metal.spacing(width, run), None)]
        spaces += [(space, wide) for wide, wide_run, space in metal.wide if run > wide_run]
        for owner, region in self.owners[layer]:
            if owner == f"net {net}":
                continue
            foreign = region.merged().not_interacting(own[layer])
            for space, wide in spaces:
                near = foreign if wide is None else wider(foreign, wide)
                if not (near & db.Region(box.enlarged(space, space))).is_empty():
                    return owner
        return None

    def draw(self, net, shapes):
        for layer, box in shapes:
            self.drawing.box(self.top, layer, box)
            if layer in self.owners:
                self.owners[layer].append((f"net {net}", db.Region(box)))

    # via stacks

    def levels(self, low, high):
        return self.order[self.order.index(low):self.order.index(high)]

    def cut_boxes(self, cut, area):
        margin = max(cut.below_enclosure[0], cut.above_enclosure[0])
        xs = self.drawing.cut_row(area.left, area.right, cut.size, cut.space, margin)
        ys = self.drawing.cut_row(area.bottom, area.top, cut.size, cut.space, margin)
        return [db.Box(x, y, x + cut.size, y + cut.size) for x in xs for y in ys]

    def pad(self, layer, cuts, enclosures, toward, least=None):
        """Metal round cuts with end caps across and sides along a vertical line, grown to its width and area."""
        metal = self.metals[layer]
        end = max(enclosure[0] for enclosure in enclosures)
        side = max(enclosure[1] for enclosure in enclosures)
        box = cuts.bbox().enlarged(end, side)
        if least is not None:
            box += least
        grid = self.kit.GRID
        if box.width() < metal.width:
            box = box.enlarged((metal.width - box.width() + 1) // 2, 0)
        height = max(box.height(), metal.width, -(-metal.area // box.width()))
        if toward > 0:
            box = db.Box(box.left, box.bottom, box.right, box.bottom + height)
        else:
            box = db.Box(box.left, box.top - height, box.right, box.top)
        return grow(box, grid)

    def stack(self, low, high, area, toward, least=None):
        """Cuts and pads from metal low up to metal high inside area, the top cuts' box last."""
        shapes = []
        below = None
        region = None
        spread = least is not None and area == least
        for layer in self.levels(low, high):
            cut = self.cuts[layer]
            boxes = self.cut_boxes(cut, area)

            # Above the pin's own metal, a cut too large for a narrow pin spreads over the path's end square, and
            # only from there up do the pads take the square's size, so that they keep clear of the pin's neighbours.
            if not boxes and below is not None and least is not None:
                boxes = self.cut_boxes(cut, least)
                spread = True
            if not boxes:
                raise RoutingError(f"no {cut.name} cut fits in {area.width()} by {area.height()} nm")
            region = db.Region(boxes)
            if below is not None:
                enclosures = (below.above_enclosure, cut.below_enclosure)
                shapes.append((layer, self.pad(layer, region + below_region, enclosures, toward,
                                               least if spread else None)))
            shapes += [(cut.name, box) for box in boxes]
            below, below_region = cut, region
        return shapes, region

    # trunk and branches

    def route(self, net, pins):
        """Join the pins with a trunk on the net's layer and branches on the layer above it."""
        trunk_layer = net.layer
        branch_layer = self.kit.ROUTING_PAIRS[trunk_layer]
        width = net.width
        for name, pin in pins.items():
            if self.order.index(pin.layer) > self.order.index(branch_layer):
                raise RoutingError(f"net {net.name} joins pin {name} on {pin.layer}, above its branch layer "
                                   f"{branch_layer}")
        own = self.own(pins)
        boxes = {name: db.Box(*pin.box) for name, pin in pins.items()}
        middle_x = sum(box.center().x for box in boxes.values()) // len(boxes)
        middle_y = sum(box.center().y for box in boxes.values()) // len(boxes)

        first = None
        for y in self.rows(boxes, pins, trunk_layer, width, middle_y):
            trunk_row = (y, y + width)
            attempt, reason = self.attempt(net, pins, boxes, own, trunk_row, branch_layer, middle_x)
            if attempt is not None:
                self.draw(net.name, attempt)
                return
            first = first or reason
        raise RoutingError(f"net {net.name} can't be routed: {first or 'no row for its trunk'}")

    def own(self, pins):
        """The pins and the instance metal that the instances' own cuts join to them, layer by layer."""
        own = {layer: db.Region() for layer in self.metals}
        for pin in pins.values():
            own[pin.layer].insert(db.Box(*pin.box))

        # trace through the cuts until no layer grows
        sizes = None
        while sizes != [own[layer].count() for layer in self.metals]:
            sizes = [own[layer].count() for layer in self.metals]
            for layer in self.metals:
                own[layer] = (own[layer] + self.placed[layer].merged().interacting(own[layer])).merged()
            for cut in self.kit.CUTS:
                for near, far in ((cut.below, cut.above), (cut.above, cut.below)):
                    joined = self.placed_cuts[cut.name].interacting(own[near])
                    own[far] = (own[far] + self.placed[far].merged().interacting(joined)).merged()
        return own

    def rows(self, boxes, pins, layer, width, middle):
        """Trunk rows to try, a row that every pin on the trunk's layer shares first, then the nearest."""
        grid = self.kit.GRID
        shared = [box for name, box in boxes.items() if pins[name].layer == layer]
        first = []
        if len(shared) == len(boxes):
            bottom = max(box.bottom for box in shared)
            top = min(box.top for box in shared)
            if top - bottom >= width:
                first = [grid * (((bottom + top - width) // 2) // grid)]
        low = min(box.bottom for box in boxes.values()) - TRUNK_REACH
        high = max(box.top for box in boxes.values()) + TRUNK_REACH
        start = grid * (low // grid)
        others = sorted(range(start, high, TRUNK_STEP), key=lambda y: (abs(y + width // 2 - middle), y))
        return first + others[:TRUNK_ROWS]

    def attempt(self, net, pins, boxes, own, row, branch_layer, middle_x):
        """Shapes of the route with its trunk in row, or None and what blocked it."""
        width = net.width
        bottom, top = row
        shapes = []
        xs = []
        centres = [box.center().x for box in boxes.values()]
        trunk = db.Box(min(centres) - width // 2, bottom, max(centres) + width // 2, top)
        blocker = self.blocker(net.layer, trunk, net.name, own)
        if blocker:
            return None, f"its trunk is blocked by {blocker}"
        for name in sorted(pins):
            pin, box = pins[name], boxes[name]
            if pin.layer == net.layer and box.bottom <= bottom and top <= box.top:
                xs.append(box.center().x)
                continue
            branch, reason = self.branch(net, name, pin, box, own, row, branch_layer, middle_x)
            if branch is None:
                return None, reason
            shapes += branch
            xs.append(branch[-1][1].center().x)
        trunk = db.Box(min(xs) - width // 2, bottom, max(xs) + width // 2, top)
        blocker = self.blocker(net.layer, trunk, net.name, own)
        if blocker:
            return None, f"its trunk is blocked by {blocker}"
        cut = self.cuts[net.layer]
        for _, branch in [shape for shape in shapes if shape[0] == branch_layer]:
            shapes += [(cut.name, box) for box in self.cut_boxes(cut, branch & trunk)]
        return shapes + [(net.layer, trunk)], None

    def branch(self, net, name, pin, box, own, row, layer, middle_x):
        """A vertical branch from the pin to the trunk's row, with its via stack, the branch last."""
        width = net.width
        half = width // 2
        bottom, top = row
        toward = 1 if bottom > box.center().y else -1
        reason = None
        for x in self.columns(box, width, middle_x):
            span = db.Box(x - half, box.bottom, x + half, box.top) & box
            shapes = []
            if pin.layer == layer:
                foot = db.Box(x - half, box.center().y, x + half, box.center().y)
            else:
                try:
                    shapes, cuts = self.stack(pin.layer, layer, span, toward)
                except RoutingError as error:
                    reason = reason or f"pin {name}: {error}"
                    continue
                end = self.cuts[self.order[self.order.index(layer) - 1]].above_enclosure[0]
                foot = cuts.bbox().enlarged(0, end)
                # A trunk beside the stack would leave a notch or two cuts too close, so it keeps the largest space.
                reach = db.Region([shape for _, shape in shapes]).bbox()
                keep = max([space for *_, space in self.metals[net.layer].wide] + [self.metals[net.layer].space])
                if reach.top + keep > bottom and top + keep > reach.bottom:
                    reason = reason or f"pin {name} lies too close to the trunk's row"
                    continue
            branch = db.Box(x - half, min(foot.bottom, bottom), x + half, max(foot.top, top))
            blocked = None
            for shape_layer, shape in shapes + [(layer, branch)]:
                if shape_layer in self.metals:
                    blocked = self.blocker(shape_layer, shape, net.name, own)
                    if blocked:
                        break
            if blocked:
                reason = reason or f"its branch from pin {name} is blocked by {blocked}"
                continue
            return shapes + [(layer, branch)], None
        return None, reason

    def columns(self, box, width, middle_x):
        """Branch centres over the pin, the one nearest the net's middle first."""
        grid = self.kit.GRID
        low = box.left + width // 2
        high = box.right - width // 2
        if high <= low:
            return [grid * (box.center().x // grid)]
        start = grid * (min(max(middle_x, low), high) // grid)
        found = []
        for step in range(BRANCH_TRIES):
            for x in (start - step * BRANCH_STEP, start + step * BRANCH_STEP):
                if low <= x <= high and x not in found:
                    found.append(x)
        return found

    # RF paths

    def path(self, net, pins):
        """A path of the net's width from the first pin through the waypoints to the second."""
        if len(pins) != 2:
            raise RoutingError(f"RF net {net.name} joins {len(pins)} pins, and an RF path joins two")
        (first_name, first), (last_name, last) = pins.items()
        first_box, last_box = db.Box(*first.box), db.Box(*last.box)
        waypoints = [db.Point(*point) for point in net.waypoints]
        start = self.landing(net, first_name, first_box, waypoints[0] if waypoints else last_box.center())
        end = self.landing(net, last_name, last_box, waypoints[-1] if waypoints else start)
        points = [start, *waypoints, end]
        own = self.own(pins)

        shapes = []
        half = net.width // 2
        for here, there in zip(points, points[1:]):
            if here.x != there.x and here.y != there.y:
                raise RoutingError(f"RF net {net.name} turns off the axes between {self.where(here)} and "
                                   f"{self.where(there)}")
            shapes.append((net.layer, db.Box(min(here.x, there.x) - half, min(here.y, there.y) - half,
                                             max(here.x, there.x) + half, max(here.y, there.y) + half)))
        for name, pin, box, point in ((first_name, first, first_box, start), (last_name, last, last_box, end)):
            foot = db.Box(point.x - half, point.y - half, point.x + half, point.y + half)

            # A pin whose instance already ties it up to the path's metal under the end square takes no stack.
            if pin.layer != net.layer and (db.Region(foot) - own[net.layer]).is_empty():
                continue
            if pin.layer != net.layer:
                try:
                    stack, _ = self.stack(pin.layer, net.layer, foot & box, 1, least=foot)
                except RoutingError as error:
                    raise RoutingError(f"RF net {net.name} at pin {name}: {error}") from None
                shapes += stack
        for layer, shape in shapes:
            if layer in self.metals:
                blocked = self.blocker(layer, shape, net.name, own)
                if blocked:
                    raise RoutingError(f"RF net {net.name} can't be routed: its path on {layer} near "
                                       f"{self.where(shape.center())} is blocked by {blocked}")
        self.draw(net.name, shapes)

    def landing(self, net, name, box, toward):
        """The point on the pin where the path leaves it in line with the next point."""
        if box.left <= toward.x <= box.right:
            return db.Point(toward.x, box.center().y)
        if box.bottom <= toward.y <= box.top:
            return db.Point(box.center().x, toward.y)
        raise RoutingError(f"RF net {net.name}: pin {name} is not in line with {self.where(toward)}")

    @staticmethod
    def where(point):
        return f"({point.x / 1000:g}, {point.y / 1000:g}) um"
