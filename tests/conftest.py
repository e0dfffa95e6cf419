def pytest_configure(config):
    config.addinivalue_line("markers", "bench_runs(count): the test, or the xdist group that it belongs to, waits on "
                                       "COUNT bench runs of ngspice")


def bench_runs(item):
    marker = item.get_closest_marker("bench_runs")
    return marker.args[0] if marker else 0


# LONGEST WORK FIRST

def pytest_collection_modifyitems(items):
    # xdist hands out work in the order of the collection when it does not reorder its groups, so the tests
    # that wait on bench runs go first, the longest first, and no worker starts one after the short tests.
    items.sort(key=lambda item: -bench_runs(item))
