raise RuntimeError("design module stopped on purpose")
