def views(core, source, build):
    return {}
