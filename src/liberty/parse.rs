use anyhow::{anyhow, bail, Result};

// TREE

/// Statements kept in file order.
#[derive(Clone, Debug, PartialEq)]
pub struct Group {
    pub kind: String,
    pub args: Vec<String>,
    pub line: usize,
    pub items: Vec<Item>,
}

#[derive(Clone, Debug, PartialEq)]
pub enum Item {
    Attribute {
        name: String,
        value: String,
        line: usize,
    },
    Complex {
        // as capacitive_load_unit (1,ff)
        name: String,
        args: Vec<String>,
        line: usize,
    },
    Group(Group),
}

// LEXER

#[derive(Clone, Debug, PartialEq)]
enum Token {
    Word(String),
    Text(String),
    Open,
    Close,
    BraceOpen,
    BraceClose,
    Colon,
    Semicolon,
    Comma,
}

fn describe(token: &Token) -> String {
    match token {
        Token::Word(word) => format!("'{word}'"),
        Token::Text(text) => format!("\"{text}\""),
        Token::Open => "'('".into(),
        Token::Close => "')'".into(),
        Token::BraceOpen => "'{'".into(),
        Token::BraceClose => "'}'".into(),
        Token::Colon => "':'".into(),
        Token::Semicolon => "';'".into(),
        Token::Comma => "','".into(),
    }
}

struct Lexer<'a> {
    bytes: &'a [u8],
    text: &'a str,
    position: usize,
    line: usize,
}

impl Lexer<'_> {
    fn next_token(&mut self) -> Result<Option<(Token, usize)>> {
        // whitespace, comments, continuations
        loop {
            match self.bytes.get(self.position) {
                Some(b'\n') => {
                    self.line += 1;
                    self.position += 1;
                }
                Some(b' ' | b'\t' | b'\r') => self.position += 1,
                Some(b'\\') => {
                    let rest = &self.bytes[self.position + 1..];
                    let blank = rest.iter().take_while(|b| matches!(b, b' ' | b'\t' | b'\r')).count();
                    if rest.get(blank) == Some(&b'\n') {
                        self.position += 1 + blank;
                    } else {
                        bail!("line {}: stray '\\'", self.line);
                    }
                }
                Some(b'/') if self.bytes.get(self.position + 1) == Some(&b'*') => {
                    let start = self.line;
                    self.position += 2;
                    loop {
                        match self.bytes.get(self.position) {
                            None => bail!("line {start}: comment is not closed"),
                            Some(b'*') if self.bytes.get(self.position + 1) == Some(&b'/') => {
                                self.position += 2;
                                break;
                            }
                            Some(byte) => {
                                if *byte == b'\n' {
                                    self.line += 1;
                                }
                                self.position += 1;
                            }
                        }
                    }
                }
                _ => break,
            }
        }

        let line = self.line;
        let Some(&byte) = self.bytes.get(self.position) else {
            return Ok(None);
        };
        let single = match byte {
            b'(' => Some(Token::Open),
            b')' => Some(Token::Close),
            b'{' => Some(Token::BraceOpen),
            b'}' => Some(Token::BraceClose),
            b':' => Some(Token::Colon),
            b';' => Some(Token::Semicolon),
            b',' => Some(Token::Comma),
            _ => None,
        };
        if let Some(token) = single {
            self.position += 1;
            return Ok(Some((token, line)));
        }
        if byte == b'"' {
            let start = self.position + 1;
            let length = self.bytes[start..]
                .iter()
                .position(|b| *b == b'"')
                .ok_or_else(|| anyhow!("line {line}: quoted string is not closed"))?;
            let text = &self.text[start..start + length];
            self.line += text.matches('\n').count();
            self.position = start + length + 1;
            return Ok(Some((Token::Text(text.to_string()), line)));
        }
        let start = self.position;
        while let Some(&byte) = self.bytes.get(self.position) {
            if byte.is_ascii_whitespace() || b"(){}:;,\"\\".contains(&byte) {
                break;
            }
            if byte == b'/' && self.bytes.get(self.position + 1) == Some(&b'*') {
                break;
            }
            self.position += 1;
        }
        Ok(Some((Token::Word(self.text[start..self.position].to_string()), line)))
    }
}

// PARSER

struct Parser<'a> {
    lexer: Lexer<'a>,
    peeked: Option<Option<(Token, usize)>>,
    stop_at: Option<&'a str>,
    stopped: bool,
}

impl Parser<'_> {
    fn peek(&mut self) -> Result<Option<&(Token, usize)>> {
        if self.peeked.is_none() {
            self.peeked = Some(self.lexer.next_token()?);
        }
        Ok(self.peeked.as_ref().unwrap().as_ref())
    }

    fn next(&mut self) -> Result<Option<(Token, usize)>> {
        match self.peeked.take() {
            Some(token) => Ok(token),
            None => self.lexer.next_token(),
        }
    }

    fn skip_semicolon(&mut self) -> Result<()> {
        if matches!(self.peek()?, Some((Token::Semicolon, _))) {
            self.next()?;
        }
        Ok(())
    }

    /// Up to the brace that closes `opened`, or to the end of the file at the top.
    fn items(&mut self, depth: usize, opened: Option<(&str, usize)>) -> Result<Vec<Item>> {
        let mut items = Vec::new();
        loop {
            let Some((token, line)) = self.next()? else {
                return match opened {
                    Some((kind, at)) => bail!("line {at}: group {kind} is not closed (unbalanced braces)"),
                    None => Ok(items),
                };
            };
            match token {
                Token::BraceClose => {
                    return match opened {
                        Some(_) => Ok(items),
                        None => bail!("line {line}: '}}' closes no group (unbalanced braces)"),
                    };
                }
                Token::Semicolon => {}
                Token::Word(name) => {
                    let item = self.statement(name, line, depth)?;
                    if self.stopped && depth > 0 {
                        // The group that stopped the parse is left out
                        return Ok(items);
                    }
                    items.push(item);
                    if self.stopped {
                        return Ok(items);
                    }
                }
                other => bail!(
                    "line {line}: expected an attribute or group name, found {}",
                    describe(&other)
                ),
            }
        }
    }

    fn statement(&mut self, name: String, line: usize, depth: usize) -> Result<Item> {
        match self.next()? {
            Some((Token::Colon, _)) => match self.next()? {
                Some((Token::Word(value) | Token::Text(value), _)) => {
                    self.skip_semicolon()?;
                    Ok(Item::Attribute { name, value, line })
                }
                _ => bail!("line {line}: attribute {name} has no value"),
            },
            Some((Token::Open, _)) => {
                let mut args = Vec::new();
                loop {
                    match self.next()? {
                        Some((Token::Close, _)) => break,
                        Some((Token::Word(value) | Token::Text(value), _)) => {
                            args.push(value);
                            match self.next()? {
                                Some((Token::Comma, _)) => {}
                                Some((Token::Close, _)) => break,
                                _ => bail!("line {line}: values of {name} are not closed by ')'"),
                            }
                        }
                        _ => bail!("line {line}: values of {name} are not closed by ')'"),
                    }
                }
                if matches!(self.peek()?, Some((Token::BraceOpen, _))) {
                    if depth == 1 && self.stop_at == Some(name.as_str()) {
                        self.stopped = true;
                        return Ok(Item::Group(Group {
                            kind: name,
                            args,
                            line,
                            items: Vec::new(),
                        }));
                    }
                    self.next()?;
                    let items = self.items(depth + 1, Some((&name, line)))?;
                    Ok(Item::Group(Group {
                        kind: name,
                        args,
                        line,
                        items,
                    }))
                } else {
                    self.skip_semicolon()?;
                    Ok(Item::Complex { name, args, line })
                }
            }
            _ => bail!("line {line}: {name} is followed by neither ':' nor '('"),
        }
    }
}

/// The one top-level group of a Liberty file. With `stop_at`, parsing ends at the first group of
/// that kind directly inside the top group, which then holds only the statements before it. A
/// header is read this way without parsing the tables of every cell.
pub fn parse(text: &str, stop_at: Option<&str>) -> Result<Group> {
    let mut parser = Parser {
        lexer: Lexer {
            bytes: text.as_bytes(),
            text,
            position: 0,
            line: 1,
        },
        peeked: None,
        stop_at,
        stopped: false,
    };
    let mut items = parser.items(0, None)?;
    match items.len() {
        1 => match items.pop() {
            Some(Item::Group(group)) => Ok(group),
            _ => bail!("the file does not start with a group"),
        },
        0 => bail!("the file holds no group"),
        _ => bail!("the file holds more than one top-level statement"),
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn tree() {
        let text = "library (a) {\n  time_unit : \"1ps\";\n  capacitive_load_unit (1,ff);\n  cell (X) {\n    area : 1;\n  }\n}\n";
        let library = parse(text, None).unwrap();
        assert_eq!((library.kind.as_str(), library.args.clone(), library.line), ("library", vec!["a".to_string()], 1));
        assert_eq!(
            library.items[..2],
            [
                Item::Attribute {
                    name: "time_unit".into(),
                    value: "1ps".into(),
                    line: 2
                },
                Item::Complex {
                    name: "capacitive_load_unit".into(),
                    args: vec!["1".into(), "ff".into()],
                    line: 3
                },
            ]
        );
        let Item::Group(cell) = &library.items[2] else {
            panic!("{:?}", library.items[2]);
        };
        assert_eq!((cell.kind.as_str(), cell.line, cell.items.len()), ("cell", 4, 1));
    }

    #[test]
    fn stops_at_the_first_cell() {
        let text = "library (a) {\n  nom_voltage : 0.7;\n  cell (X) {\n    area : 1;\n  }\n  cell (Y) { area : \n}\n";
        let header = parse(text, Some("cell")).unwrap();
        assert_eq!(header.items.len(), 1);
        assert!(parse(text, None).is_err());
    }
}
