// Source text as nom input
//
// nom sees the text as bytes, while every token it returns is still a
// `&str` slice of the source, so names and values need no second UTF-8
// check. The grammar cuts the text only next to ASCII bytes or at its
// end, which are always character boundaries; a cut anywhere else would
// panic in the slicing below rather than make a broken `&str`.

use nom::{Compare, CompareResult, FindSubstring, Input, Needed, Offset};
use std::iter::{Copied, Enumerate};
use std::slice::Iter;

#[derive(Clone, Copy, Debug)]
pub(crate) struct Span<'a>(pub &'a str);

impl<'a> Span<'a> {
    pub fn len(self) -> usize {
        self.0.len()
    }

    pub fn bytes(self) -> &'a [u8] {
        self.0.as_bytes()
    }
}

impl<'a> Input for Span<'a> {
    type Item = u8;
    type Iter = Copied<Iter<'a, u8>>;
    type IterIndices = Enumerate<Self::Iter>;

    #[inline(always)]
    fn input_len(&self) -> usize {
        self.0.len()
    }

    #[inline(always)]
    fn take(&self, index: usize) -> Self {
        Span(&self.0[..index])
    }

    #[inline(always)]
    fn take_from(&self, index: usize) -> Self {
        Span(&self.0[index..])
    }

    #[inline(always)]
    fn take_split(&self, index: usize) -> (Self, Self) {
        let (prefix, suffix) = self.0.split_at(index);
        (Span(suffix), Span(prefix))
    }

    #[inline(always)]
    fn position<P: Fn(u8) -> bool>(&self, predicate: P) -> Option<usize> {
        self.bytes().iter().position(|&byte| predicate(byte))
    }

    #[inline(always)]
    fn iter_elements(&self) -> Self::Iter {
        self.bytes().iter().copied()
    }

    #[inline(always)]
    fn iter_indices(&self) -> Self::IterIndices {
        self.iter_elements().enumerate()
    }

    #[inline(always)]
    fn slice_index(&self, count: usize) -> Result<usize, Needed> {
        if count <= self.0.len() {
            Ok(count)
        } else {
            Err(Needed::new(count - self.0.len()))
        }
    }
}

impl<'a, 'b> Compare<&'b str> for Span<'a> {
    #[inline(always)]
    fn compare(&self, tag: &'b str) -> CompareResult {
        self.bytes().compare(tag.as_bytes())
    }

    fn compare_no_case(&self, tag: &'b str) -> CompareResult {
        self.bytes().compare_no_case(tag.as_bytes())
    }
}

impl<'a, 'b> FindSubstring<&'b str> for Span<'a> {
    #[inline(always)]
    fn find_substring(&self, needle: &'b str) -> Option<usize> {
        self.bytes().find_substring(needle.as_bytes())
    }
}

impl Offset for Span<'_> {
    #[inline(always)]
    fn offset(&self, second: &Self) -> usize {
        self.0.offset(second.0)
    }
}
