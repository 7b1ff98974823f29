class LayoutError(Exception):
    pass


class KitError(LayoutError):
    pass
