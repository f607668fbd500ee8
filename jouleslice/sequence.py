"""Input sequences that the benches and the abutment array share."""


def de_bruijn(symbols=4, order=2):
    """The lexicographically least de Bruijn sequence: each word of `order` symbols once, read cyclically."""
    found, word = [], [0] * (order + 1)

    def extend(t, p):
        if t > order:
            if order % p == 0:
                found.extend(word[1:p + 1])
            return
        word[t] = word[t - p]
        extend(t + 1, p)
        for symbol in range(word[t - p] + 1, symbols):
            word[t] = symbol
            extend(t + 1, t)

    extend(1, 1)
    return found
