"""Test cells of the primitives, each a function of a layout that returns its top cell."""

BUILDERS = {}


def register(name):
    def wrap(function):
        BUILDERS[name] = function
        return function
    return wrap
