def endpoint_inl(codes):
    """Largest distance of a code from the straight line through the first and last codes."""
    if len(codes) < 3:
        raise ValueError("an end-point line needs three levels or more")
    first, last = codes[0], codes[-1]
    if last == first:
        raise ValueError("the end points have the same code")
    steps = len(codes) - 1
    return max(abs(code - (first + (last - first) * index / steps)) for index, code in enumerate(codes))
